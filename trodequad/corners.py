import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from trodequad import ROOT, read
from trodequad.spice import PROCESSES

LIMITS = ROOT / "signoff" / "tq_integrator.limits.toml"

# a figure that must stay high is worst at its least, one that must stay low at its greatest
SENSES = {"min": min, "max": max}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def _text(table, key, where):
    if key not in table:
        raise CornerError(f"{where}: missing field {key!r}")
    value = table[key]
    if not isinstance(value, str) or not value:
        raise CornerError(f"{where}: {key} = {value!r} is not a name")
    return value


def _corner(table, index, where):
    place = f"{where} corner {index + 1}"
    if not isinstance(table, dict):
        raise CornerError(f"{place}: not a table")
    name = _text(table, "name", place)
    place = f"{where} corner {name!r}"
    process = _text(table, "process", place)
    if process not in PROCESSES:
        raise CornerError(f"{place}: process {process!r} is not one of {', '.join(PROCESSES)}")
    vdd = read.number(table, "vdd", place, CornerError)
    temp = read.number(table, "temp", place, CornerError)
    return Corner(name, process, vdd, temp)


def parse_corners(text, where="limits"):
    data = read.toml(text, where, CornerError)

    tables = data.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{where}: no [[corner]] tables")
    result = [_corner(table, index, where) for index, table in enumerate(tables)]

    names = [corner.name for corner in result]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"{where}: corner {', '.join(repeated)} is given more than once")
    return result


def corners(path=None):
    path = Path(path or LIMITS)
    return parse_corners(read.file_text(path, CornerError), str(path))


def worst(values, sense):
    """Return (corner name, value) of the corner that does worst on a figure.

    sense is "min" for a figure that must be high and "max" for one that must be low.
    An infinite value is kept, since a figure such as the 1-degree frequency of a
    perfectly matched quad is infinite; NaN is refused.
    """
    if not isinstance(sense, str) or sense not in SENSES:
        raise CornerError(f"sense {sense!r} is not one of {', '.join(SENSES)}")
    if not isinstance(values, dict) or not values:
        raise CornerError("no corner values to choose from")
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise CornerError(f"corner {name!r}: value {value!r} is not a number")
        if math.isnan(value):
            raise CornerError(f"corner {name!r}: value is NaN")

    name = SENSES[sense](values, key=values.__getitem__)
    return name, values[name]


def worst_over(values, sense, required=None):
    """As worst, but every corner in required must have a value; by default the corners of the limits file."""
    if required is None:
        required = [corner.name for corner in corners()]
    missing = [name for name in required if name not in values]
    if missing:
        raise CornerError(f"no value for corner {', '.join(missing)}")
    return worst(values, sense)
