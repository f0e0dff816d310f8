import math
import re
from pathlib import Path

from trodequad import ROOT
from trodequad.spice import SpiceError, deck_text, run_log

NOISE_BENCH = ROOT / "benches" / "noise.sp"
NOISE_LINE = "noise v(sense) vinp lin 1 1meg 1meg\n"
# one summary point makes ngspice keep every device's own output noise
NOISE_WITH_DEVICES = "noise v(sense) vinp lin 1 1meg 1meg 1\nprint all\n"

GROUPS = (
    ("quad", r"xdut\.xquad\."),
    ("boosters", r"xdut\.xbooster_[ab]\."),
    ("cascodes", r"xdut\.xcascode_[ab]_"),
    ("loads", r"xdut\.xload_(a|b|cascode_a|cascode_b|diode|diode_cascode)_"),
    ("load bias", r"xdut\.x(replica_|load_bias_)"),
    ("cmfb", r"xdut\.xcmfb_"),
    ("bias", r"xdut\.xbias_"),
    ("capacitors", r"xdut\.xcapacitor_"),
)
LINE = re.compile(r"^onoise_(\S+)\s*=\s*(\S+)\s*$")
SUM_TOLERANCE = 1e-3


class BreakdownError(ValueError):
    pass


def _contributions(log, where):
    values = {}
    for line in log.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BreakdownError(f"{where}: cannot read {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise BreakdownError(f"{where}: {line.strip()!r} is not a noise density")
        values.setdefault(match.group(1), value)
    if "spectrum" not in values:
        raise BreakdownError(f"{where}: no onoise_spectrum in the log")
    names = set(values)
    devices = {}
    for name, value in values.items():
        if name == "spectrum":
            continue
        # a device's sources are printed as its own name with a suffix
        stem, _, _ = name.rpartition("_")
        if stem in names:
            continue
        devices[name] = value
    if not devices:
        raise BreakdownError(f"{where}: the log holds no device contributions")
    return values["spectrum"], devices


def group_of(device, where="noise"):
    """Group of a device named as ngspice prints it, for example n.xdut.xquad.xm1a_1.nsg13_lv_nmos."""
    path = device.split(".", 1)[1] if "." in device else device
    for name, pattern in GROUPS:
        if re.match(pattern, path):
            return name
    raise BreakdownError(f"{where}: device {device} belongs to no group")


def breakdown(log, vn_nv, where="noise"):
    """Input-referred noise of each group in nV/sqrt(Hz) from the devices' own output noise.

    The devices add in power, and their sum must give the total that ngspice printed."""
    if not math.isfinite(vn_nv) or vn_nv <= 0:
        raise BreakdownError(f"{where}: input noise {vn_nv!r} must be positive")
    total, devices = _contributions(log, where)
    power = sum(value**2 for value in devices.values())
    if abs(math.sqrt(power) / total - 1) > SUM_TOLERANCE:
        raise BreakdownError(f"{where}: the devices add to {math.sqrt(power):.4g} V/sqrt(Hz) against the total "
                             f"{total:.4g}")
    gain = total / (vn_nv * 1e-9)
    groups = {name: 0.0 for name, _ in GROUPS}
    for device, value in devices.items():
        groups[group_of(device, where)] += value**2
    return {name: math.sqrt(value) / gain * 1e9 for name, value in groups.items()}


def simulate(include, corner, folder):
    """Run the noise bench at a corner with every device's contribution and return (vn_nv, groups)."""
    title, body = NOISE_BENCH.read_text().split("\n", 1)
    if body.count(NOISE_LINE) != 1:
        raise SpiceError(f"{NOISE_BENCH}: no single line {NOISE_LINE.strip()!r}")
    body = body.replace(NOISE_LINE, NOISE_WITH_DEVICES)
    folder = Path(folder)
    log = run_log(deck_text(title, body, corner.process, corner.temp, corner.vdd, include=include), folder, "noise")
    match = re.search(r"^vn_1mhz_nv\s*=\s*(\S+)\s*$", log, flags=re.MULTILINE)
    if not match:
        raise BreakdownError(f"{folder}: the noise bench printed no vn_1mhz_nv")
    vn = float(match.group(1))
    return vn, breakdown(log, vn, str(folder))
