"""Own test cases that fail stay in; a case listed as trodequad:miss:NAME in signoff/pending is
reported as an expected failure with the listed reason instead of failing the run."""
import os
import re
from pathlib import Path

import pytest

FOLDER = Path(__file__).resolve().parent
PENDING = FOLDER.parent / "signoff" / "pending"
PREFIX = "trodequad:miss:"
WILDCARD = "*"
# rows of parts not built yet are listed ahead of their cases
UNBUILT = ("twin_lower_binding",)
CASE = re.compile(r"""\bcheck\(\s*(f?)(["'])(.*?)\2""")

outcomes = {}


def pending_path():
    """signoff/pending, or the file that TRODEQUAD_PENDING names (set only by tests)."""
    return Path(os.environ.get("TRODEQUAD_PENDING") or PENDING)


def listed(path=None):
    misses = {}
    for line in Path(path or pending_path()).read_text().splitlines():
        if line.startswith(PREFIX):
            name, _, reason = line[len(PREFIX):].partition(" ")
            misses[name] = reason.strip()
    return misses


def check(name, passed, message, path=None):
    """Fail unless passed; a failing case listed as a miss is an expected failure.

    Only checks against the session's pending file are recorded for the stale rows, because the
    tests of this module pass a file of their own."""
    if path is None:
        outcomes.setdefault(name, []).append(bool(passed))
    if passed:
        return
    reason = listed(path).get(name)
    if reason is not None:
        pytest.xfail(f"listed miss {PREFIX}{name}: {reason}; {message}")
    pytest.fail(f"{message} (not listed as {PREFIX}{name})")


def case_names(folder=FOLDER):
    """A pattern for every name that a check() call in the folder's Python files gives; a
    placeholder of an f-string matches any text."""
    patterns = []
    for path in sorted(Path(folder).glob("*.py")):
        for formatted, _, text in CASE.findall(path.read_text()):
            parts = re.split(r"\{[^{}]*\}", text) if formatted else [text]
            patterns.append(re.compile(".+".join(map(re.escape, parts))))
    return patterns


def stale(path=None, folder=FOLDER, results=None):
    """One line for every stale miss row: a listed case that passed every time it was checked in
    the session, or a row that no check() in the folder names."""
    results = outcomes if results is None else results
    patterns = case_names(folder)
    lines = []
    for name in listed(path):
        if name == WILDCARD:
            continue
        if results.get(name) and all(results[name]):
            lines.append(f"{PREFIX}{name} is listed, but its case passed; drop the row")
        elif name not in UNBUILT and not any(pattern.fullmatch(name) for pattern in patterns):
            lines.append(f"{PREFIX}{name} is listed, but no check() in tests names it")
    return lines
