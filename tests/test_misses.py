import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from misses import PENDING, case_names, check, listed, pending_path, stale

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"

ROWS = (
    "# a comment\n"
    "trodequad:sizing:start   not a miss\n"
    "trodequad:miss:*         each listed miss names its failing case and why\n"
    "trodequad:miss:case_a    the reason of case a\n"
)


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text(ROWS)
    return path


def test_listed_reads_only_miss_rows(pending):
    assert listed(pending) == {"*": "each listed miss names its failing case and why", "case_a": "the reason of case a"}


def test_passing_case_passes_listed_or_not(pending):
    check("case_a", True, "fine", pending)
    check("case_b", True, "fine", pending)


def test_failing_listed_case_is_an_expected_failure(pending):
    with pytest.raises(pytest.xfail.Exception, match="the reason of case a"):
        check("case_a", False, "off by 40 %", pending)


def test_failing_unlisted_case_fails(pending):
    with pytest.raises(pytest.fail.Exception, match="not listed as trodequad:miss:case_b"):
        check("case_b", False, "off by 40 %", pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check("case_a", False, "off by 40 %", tmp_path / "none")


def test_pending_path_follows_the_environment(tmp_path, monkeypatch):
    monkeypatch.delenv("TRODEQUAD_PENDING", raising=False)
    assert pending_path() == PENDING
    monkeypatch.setenv("TRODEQUAD_PENDING", str(tmp_path / "pending"))
    assert pending_path() == tmp_path / "pending"


# stale rows, judged in the process

def folder_with(tmp_path, *modules):
    folder = tmp_path / "tests"
    folder.mkdir()
    for name, text in modules:
        (folder / name).write_text(text)
    return folder


def rows(tmp_path, *names):
    path = tmp_path / "pending"
    path.write_text("".join(f"trodequad:miss:{name} a reason\n" for name in names))
    return path


def test_listed_case_that_passed_is_stale(tmp_path):
    folder = folder_with(tmp_path, ("test_a.py", 'check("case_a", passed, "x")\ncheck("case_b", passed, "x")\n'))
    path = rows(tmp_path, "case_a", "case_b")
    assert stale(path, folder, {"case_a": [True], "case_b": [False]}) == [
        "trodequad:miss:case_a is listed, but its case passed; drop the row"]
    assert stale(path, folder, {"case_a": [False], "case_b": [True]}) == [
        "trodequad:miss:case_b is listed, but its case passed; drop the row"]


def test_listed_case_failing_at_one_point_is_kept_in_either_order(tmp_path):
    folder = folder_with(tmp_path, ("test_a.py", 'check("case_a", passed, "x")\n'))
    path = rows(tmp_path, "case_a")
    assert stale(path, folder, {"case_a": [True, False]}) == []
    assert stale(path, folder, {"case_a": [False, True]}) == []


def test_listed_case_not_run_is_judged_by_its_name_alone(tmp_path):
    folder = folder_with(tmp_path, ("test_a.py", 'check("case_a", passed, "x")\n'))
    assert stale(rows(tmp_path, "case_a"), folder, {}) == []
    assert stale(rows(tmp_path, "case_c"), folder, {}) == [
        "trodequad:miss:case_c is listed, but no check() in tests names it"]


def test_case_names_of_plain_and_formatted_calls(tmp_path):
    folder = folder_with(
        tmp_path,
        ("test_a.py", "check(\n    f\"prediction_{quad}_{corner}\", ok, 'x')\ncheck('plain.case', ok, 'x')\n"),
        ("notes.txt", 'check("elsewhere", ok, "x")\n'),
    )
    patterns = case_names(folder)
    assert any(pattern.fullmatch("prediction_sized_tt") for pattern in patterns)
    assert not any(pattern.fullmatch("prediction_") for pattern in patterns)
    assert any(pattern.fullmatch("plain.case") for pattern in patterns)
    assert not any(pattern.fullmatch("plainXcase") for pattern in patterns)
    assert not any(pattern.fullmatch("elsewhere") for pattern in patterns)


def test_unbuilt_parts_and_the_wildcard_need_no_case(tmp_path):
    folder = folder_with(tmp_path, ("test_a.py", "\n"))
    path = rows(tmp_path, "*", "twin_lower_binding")
    assert stale(path, folder, {}) == []
    assert stale(path, folder, {"twin_lower_binding": [True]}) == [
        "trodequad:miss:twin_lower_binding is listed, but its case passed; drop the row"]


def test_stale_rows_without_a_pending_file_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        stale(tmp_path / "none", folder_with(tmp_path), {})


# the session hook, in a pytest of its own on a scratch folder

def session(tmp_path, extra_rows="", arguments=("tests",), pending=True):
    tests = tmp_path / "tests"
    tests.mkdir(exist_ok=True)
    for name in ("misses.py", "conftest.py"):
        shutil.copy(HERE / name, tests / name)
    shutil.copy(CASES / "misses_checks.py", tests / "test_checks.py")
    shutil.copy(CASES / "misses_other.py", tests / "test_other.py")
    (tmp_path / "pytest.ini").write_text("[pytest]\n")
    path = tmp_path / "pending"
    if pending:
        path.write_text((CASES / "misses_pending").read_text() + extra_rows)
    environment = dict(os.environ, TRODEQUAD_PENDING=str(path))
    environment.pop("PYTEST_ADDOPTS", None)
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *arguments],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120,
    )
    marks = ("trodequad:miss:", f"{path}:")
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith(marks)]
    return result.returncode, lines, result.stdout + result.stderr


def test_session_with_current_rows_passes(tmp_path):
    code, lines, out = session(tmp_path)
    assert code == 0, out
    assert lines == []
    assert "4 passed, 3 xfailed" in out


def test_session_fails_on_a_case_that_passed_and_a_row_without_a_case(tmp_path):
    code, lines, out = session(tmp_path, "trodequad:miss:fixed_case now passes\ntrodequad:miss:nowhere_case no test\n")
    assert code == 1, out
    assert lines == [
        "trodequad:miss:fixed_case is listed, but its case passed; drop the row",
        "trodequad:miss:nowhere_case is listed, but no check() in tests names it",
    ]


def test_partial_session_judges_only_the_checks_it_ran(tmp_path):
    code, lines, out = session(tmp_path, "trodequad:miss:other_case now passes\n", ("tests/test_checks.py",))
    assert code == 0, out
    assert lines == []
    code, lines, out = session(tmp_path, "trodequad:miss:other_case now passes\n", ("tests/test_other.py",))
    assert code == 1, out
    assert lines == ["trodequad:miss:other_case is listed, but its case passed; drop the row"]


def test_partial_session_still_fails_on_a_row_without_a_case(tmp_path):
    code, lines, out = session(tmp_path, "trodequad:miss:nowhere_case no test\n", ("tests/test_other.py",))
    assert code == 1, out
    assert lines == ["trodequad:miss:nowhere_case is listed, but no check() in tests names it"]


def test_session_without_a_pending_file_fails(tmp_path):
    code, lines, out = session(tmp_path, arguments=("tests/test_other.py",), pending=False)
    assert code == 1, out
    assert lines == [f"{tmp_path / 'pending'}: cannot be read (No such file or directory)"]
