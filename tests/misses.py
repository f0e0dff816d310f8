"""Own test cases that fail stay in; a case listed as trodequad:miss:NAME in signoff/pending is
reported as an expected failure with the listed reason instead of failing the run."""
from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
PREFIX = "trodequad:miss:"


def listed(path=PENDING):
    misses = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(PREFIX):
            name, _, reason = line[len(PREFIX):].partition(" ")
            misses[name] = reason.strip()
    return misses


def check(name, passed, message, path=PENDING):
    """Fail unless passed; a failing case listed as a miss is an expected failure."""
    if passed:
        return
    reason = listed(path).get(name)
    if reason is not None:
        pytest.xfail(f"listed miss {PREFIX}{name}: {reason}; {message}")
    pytest.fail(f"{message} (not listed as {PREFIX}{name})")
