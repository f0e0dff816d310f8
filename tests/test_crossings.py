import importlib.util

import pytest

from trodequad import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "studies" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


@pytest.fixture(scope="module")
def bounds():
    return crossings.limits()


def test_limits_are_the_signoff_rows(bounds):
    assert bounds["f1deg_mhz"] == (2, None)
    assert bounds["dc_gain"] == (100, None)
    assert bounds["drain_error_mv"] == (None, 2)
    assert bounds["gm_error_percent"] == (-1, 1)


@pytest.mark.parametrize("name, inside, past", [
    ("f1deg_mhz", 2.0, 1.99),
    ("dc_gain", 100.0, 99.9),
    ("drain_error_mv", 2.0, 2.01),
    ("thd_db", -40.0, -39.9),
    ("gm_error_percent", -1.0, -1.01),
    ("gm_error_percent", 1.0, 1.01),
])
def test_a_figure_just_past_its_row_is_missed(bounds, name, inside, past):
    assert crossings.misses({name: inside}, bounds) == []
    assert crossings.misses({name: past}, bounds) == [f"{name} = {past:g}"]


def test_every_missed_figure_is_named_in_either_order(bounds):
    figures = {"dc_gain": 91.1, "cm_error_mv": 21.0}
    assert crossings.misses(figures, bounds) == ["dc_gain = 91.1", "cm_error_mv = 21"]
    reversed_order = dict(reversed(list(figures.items())))
    assert crossings.misses(reversed_order, bounds) == ["cm_error_mv = 21", "dc_gain = 91.1"]


def test_a_figure_without_a_row_is_not_judged(bounds):
    assert crossings.misses({"escape_us": 1e3}, bounds) == []


def test_a_missing_row_fails(monkeypatch):
    monkeypatch.setattr(crossings, "ROW_OF", {"f1deg_mhz": "nokit_row"})
    with pytest.raises(crossings.SpiceError, match="no row nokit_row"):
        crossings.limits()
