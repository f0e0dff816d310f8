import math

import pytest

from trodequad import ROOT, read
from trodequad.corners import CornerError, corners

CASES = ROOT / "tests" / "cases"


class OwnError(ValueError):
    pass


def test_file_text_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OwnError, match=r"absent.toml: cannot be read \(No such file or directory\)$"):
        read.file_text(tmp_path / "absent.toml", OwnError)


def test_file_text_of_a_folder_fails(tmp_path):
    with pytest.raises(OwnError, match="cannot be read"):
        read.file_text(tmp_path, OwnError)


def test_file_that_is_not_text_fails():
    with pytest.raises(OwnError, match="sizes_not_text.toml: not a text file$"):
        read.file_text(CASES / "sizes_not_text.toml", OwnError)


def test_garbled_toml_fails():
    assert read.toml('n = 2\n[m1]\nw_um = 4.4\n', "sizes", OwnError) == {"n": 2, "m1": {"w_um": 4.4}}
    with pytest.raises(OwnError, match=r"^sizes: not valid TOML \("):
        read.toml('n = 2\n[m1\n', "sizes", OwnError)


def test_number_accepts_a_finite_number():
    table = {"n": 2, "vdd": 1.08, "temp": -1e308}
    assert read.number(table, "n", "limits", OwnError) == 2.0
    assert isinstance(read.number(table, "n", "limits", OwnError), float)
    assert read.number(table, "vdd", "limits", OwnError) == 1.08
    assert read.number(table, "temp", "limits", OwnError) == -1e308


@pytest.mark.parametrize("value, message", [
    (True, "vdd = True is not a number"),
    ("1.2", "vdd = '1.2' is not a number"),
    ([1.2], r"vdd = \[1.2\] is not a number"),
    (math.nan, "vdd = nan is not finite"),
    (math.inf, "vdd = inf is not finite"),
    (-math.inf, "vdd = -inf is not finite"),
])
def test_number_that_is_not_a_finite_number_fails(value, message):
    with pytest.raises(OwnError, match=f"^limits corner 'tt': {message}$"):
        read.number({"vdd": value}, "vdd", "limits corner 'tt'", OwnError)


def test_missing_number_fails():
    with pytest.raises(OwnError, match="^limits: missing field 'vdd'$"):
        read.number({"temp": 27.0}, "vdd", "limits", OwnError)


def test_limits_file_that_is_not_text_fails():
    with pytest.raises(CornerError, match="sizes_not_text.toml: not a text file$"):
        corners(CASES / "sizes_not_text.toml")
