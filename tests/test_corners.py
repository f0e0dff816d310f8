import itertools
import math
import re
import tomllib
from pathlib import Path

import pytest

from trodequad.corners import Corner, CornerError, corners, parse_corners, worst, worst_over
from trodequad.spice import PROCESSES

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "tq_integrator.limits.toml"
LOCKED = ["tt", "ss_hot", "ff_cold"]
LEAST, MIDDLE, GREATEST = 1, 2, 3


def locked_names():
    return [corner.name for corner in corners()]


def corner_text(name="tt", process="tt", vdd="1.2", temp="27"):
    return f'[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'


def check_worst(values, sense, expected):
    selected = worst(values, sense)
    assert selected == expected, (
        f"selected corner is not the worst: {selected} for sense {sense!r} over {values}, expected {expected}"
    )


# locked corners

def test_locked_corners_read_in_file_order():
    data = tomllib.loads(LIMITS.read_text())
    expected = [Corner(t["name"], t["process"], t["vdd"], t["temp"]) for t in data["corner"]]
    assert corners() == expected
    assert corners(LIMITS) == expected
    assert locked_names() == LOCKED


@pytest.mark.parametrize("process", PROCESSES)
def test_every_kit_process_accepted(process):
    assert parse_corners(corner_text(process=process))[0].process == process


# selection

@pytest.mark.parametrize("order", ["forward", "reverse"])
@pytest.mark.parametrize("sense", ["min", "max"])
def test_worst_follows_value_not_position(sense, order):
    names = locked_names()
    for figures in itertools.permutations((GREATEST, LEAST, MIDDLE)):
        pairs = list(zip(names, figures))
        values = dict(pairs if order == "forward" else reversed(pairs))
        target = LEAST if sense == "min" else GREATEST
        name = next(name for name, value in values.items() if value == target)
        check_worst(values, sense, (name, target))


@pytest.mark.parametrize("sense", ["min", "max"])
def test_worst_one_step_apart_both_orders(sense):
    low, high = 1.0, math.nextafter(1.0, 2.0)
    for values in ({"tt": low, "ss_hot": high}, {"ss_hot": high, "tt": low}):
        check_worst(values, sense, ("tt", low) if sense == "min" else ("ss_hot", high))


def test_worst_keeps_infinity():
    # a perfectly matched quad has no 1-degree frequency, reported as infinite
    for values in ({"tt": math.inf, "ss_hot": 2.0}, {"ss_hot": 2.0, "tt": math.inf}):
        check_worst(values, "min", ("ss_hot", 2.0))
        check_worst(values, "max", ("tt", math.inf))


@pytest.mark.parametrize("sense", ["min", "max"])
def test_worst_over_locked_corners(sense):
    values = {"tt": MIDDLE, "ss_hot": LEAST, "ff_cold": GREATEST}
    expected = ("ss_hot", LEAST) if sense == "min" else ("ff_cold", GREATEST)
    selected = worst_over(values, sense)
    assert selected == expected, f"selected corner is not the worst: {selected} for sense {sense!r} over {values}"


# refused values

@pytest.mark.parametrize("required", [None, LOCKED])
def test_missing_corner_refused(required):
    with pytest.raises(CornerError, match="no value for corner ff_cold"):
        worst_over({"tt": MIDDLE, "ss_hot": LEAST}, "min", required=required)


def test_empty_values_refused():
    with pytest.raises(CornerError, match="no corner values"):
        worst({}, "min")


@pytest.mark.parametrize("bad", [math.nan, "3", None, True])
def test_bad_value_refused(bad):
    for values in ({"tt": GREATEST, "ss_hot": bad}, {"ss_hot": bad, "tt": GREATEST}):
        with pytest.raises(CornerError, match="ss_hot"):
            worst(values, "min")


@pytest.mark.parametrize("sense", ["worst", "MIN", "", None])
def test_unknown_sense_refused(sense):
    with pytest.raises(CornerError, match="sense"):
        worst({"tt": GREATEST, "ss_hot": LEAST}, sense)


# refused limits files

@pytest.mark.parametrize("name, phrase", [
    ("limits_garbled.toml", "not valid TOML"),
    ("limits_corner_no_temp.toml", "corner 'ss_hot': missing field 'temp'"),
    ("limits_process_xx.toml", "process 'xx' is not one of"),
])
def test_bad_limits_file_refused(name, phrase):
    with pytest.raises(CornerError, match=re.escape(phrase)):
        corners(CASES / name)


def test_missing_limits_file_refused(tmp_path):
    with pytest.raises(CornerError, match="cannot be read"):
        corners(tmp_path / "absent.toml")


@pytest.mark.parametrize("text, phrase", [
    ('kit = "ihp-sg13g2"\n', "no [[corner]] tables"),
    (corner_text() + corner_text(process="ss"), "corner tt is given more than once"),
    (corner_text(vdd='"1.2"'), "vdd = '1.2' is not a number"),
    (corner_text(temp="nan"), "temp = nan is not finite"),
])
def test_bad_corner_table_refused(text, phrase):
    with pytest.raises(CornerError, match=re.escape(phrase)):
        parse_corners(text)
