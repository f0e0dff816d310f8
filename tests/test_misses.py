import pytest

from misses import check, listed

PENDING = (
    "# a comment\n"
    "trodequad:sizing:start   not a miss\n"
    "trodequad:miss:*         each listed miss names its failing case and why\n"
    "trodequad:miss:case_a    the reason of case a\n"
)


@pytest.fixture
def pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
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
