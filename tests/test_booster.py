import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from misses import check
from trodequad import ROOT
from trodequad.integrator import read_integrator
from trodequad.spice import SpiceError, cells_include, deck_text, run

STUDY = ROOT / "studies" / "booster.sp"
CORNERS = {"tt": 27, "ss": 85, "ff": -40}
GM_POINTS_US = (10, 20, 40)
SIZES = ROOT / "design" / "tq_integrator.sizes.toml"
POINTS = [(process, gm) for process in CORNERS for gm in GM_POINTS_US]
FIGURES = ("gain_db", "offset_mv", "fu_mhz", "g_v", "g_low_v", "g_high_v", "supply_ua",
           "loop_gain_db", "phase_margin_deg")
GAIN_DB = 40
OFFSET_MV = 1.0

# small-signal parameters for a gm * ro estimate of the gain
DEVICES = {"pair": ("pair_x", "p"), "sink": ("sink_x", "n"), "cascode": ("cascode_x", "n"),
           "upper": ("mirror_upper_x", "p"), "mirror": ("mirror_x", "p")}
PARAMETERS = ("gm", "gmb", "gds")
NAMES = [f"{part}_{parameter}" for part in DEVICES for parameter in PARAMETERS]
HAND = "".join(
    f"let {part}_{parameter} = @n.xbooster.x{device}_1.nsg13_lv_{kind}mos[{parameter}]\n"
    for part, (device, kind) in DEVICES.items() for parameter in PARAMETERS
) + f"print {' '.join(NAMES)}\n"
ANCHOR = "\n* the loop is broken"


def study_body(vtune_mv):
    """The study deck at a vtune, with the committed cell's common mode and cascode."""
    sizes = read_integrator(SIZES)
    cascode = sizes.devices["cascode"]
    body = STUDY.read_text().split("\n", 1)[1]
    body, count = re.subn(r"^\.param vtune=\S+$", f".param vtune={vtune_mv / 1000:.6g}", body, flags=re.MULTILINE)
    assert count == 1
    body, count = re.subn(r"^\.param vcm=\S+$", f".param vcm={sizes.vcm_v:g}", body, flags=re.MULTILINE)
    assert count == 1
    body, count = re.subn(r"^(xcascode_\d+ out g x 0 sg13_lv_nmos) .*$",
                          rf"\1 w={cascode.instance_um:g}u l={cascode.l_um:g}u ng={cascode.ng}", body, flags=re.MULTILINE)
    assert count == cascode.units
    # the deck's include paths hold only inside build/runs, so they are made absolute here
    assert body.count("../../../cells/") == 2
    return body.replace("../../../cells/", f"{ROOT / 'cells'}/")


@pytest.fixture(scope="module")
def vtune_mv(tmp_path_factory):
    """vtune in mV at which the gm bench tunes the committed cell to 10, 20 and 40 uS at each corner."""
    title, body = (ROOT / "benches" / "gm.sp").read_text().split("\n", 1)
    folder = tmp_path_factory.mktemp("booster_vtune")
    cells = [(ROOT / "cells" / name).read_text() for name in ("tq_quad.spice", "tq_integrator.spice")]
    include = cells_include(folder, cells)

    def one(point):
        process, gm = point
        text = body.replace(".param gm_target_us=20\n", f".param gm_target_us={gm}\n", 1)
        found = run(deck_text(title, text, process, CORNERS[process], 1.2, include=include),
                    folder / f"{process}_{gm}", "gm")
        assert found["converged"] == 1
        return point, found["vtune_mv"]

    with ThreadPoolExecutor(3) as pool:
        return dict(pool.map(one, POINTS))


def read(body, process, folder):
    title = STUDY.read_text().split("\n", 1)[0]
    found = run(deck_text(title, body, process, CORNERS[process], 1.2), folder)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SpiceError(f"{folder}: the booster study printed no {', '.join(missing)}")
    return found


def hand_gain(point):
    """gm of the input pair times the output resistance at g. The lower mirror device is in
    triode, and its gds is taken as the resistance under the upper one."""
    fold = 1 / (point["sink_gds"] + point["pair_gds"])
    lower = (1 + (point["cascode_gm"] + point["cascode_gmb"]) * fold) / point["cascode_gds"] + fold
    mirror = 1 / point["mirror_gds"]
    upper = (1 + (point["upper_gm"] + point["upper_gmb"]) * mirror) / point["upper_gds"] + mirror
    return point["pair_gm"] * lower * upper / (lower + upper)


def where(process, gm, vtune=None):
    return f"{process} {CORNERS[process]} C, {gm} uS" + (f" (vtune {vtune:.2f} mV)" if vtune else "")


@pytest.fixture(scope="module")
def readings(tmp_path_factory, vtune_mv):
    found = {}
    for process, gm in POINTS:
        body = study_body(vtune_mv[process, gm])
        assert ANCHOR in body
        body = body.replace(ANCHOR, "\n" + HAND + ANCHOR, 1)
        found[process, gm] = read(body, process, tmp_path_factory.mktemp(f"booster_{process}_{gm}"))
    return found


@pytest.mark.parametrize("process", CORNERS)
def test_gain_at_10us(readings, process):
    point = readings[process, 10]
    check("booster_gain", point["gain_db"] >= GAIN_DB,
          f"booster gain {point['gain_db']:.1f} dB at {where(process, 10)}, below {GAIN_DB} dB")


@pytest.mark.parametrize("process, gm", POINTS)
def test_offset(readings, process, gm):
    offset = readings[process, gm]["offset_mv"]
    check("booster_offset", abs(offset) < OFFSET_MV,
          f"systematic offset {offset:.3f} mV at {where(process, gm)}, beyond {OFFSET_MV} mV")


@pytest.mark.parametrize("process, gm", POINTS)
def test_output_keeps_cascodes_saturated(readings, process, gm):
    # g is the drain of the booster's output cascodes, so it may fall to fold_x plus vdss of the
    # nmos cascode and rise to top_x less vdss of the upper pmos. The sinks and the lower mirror
    # devices sit under those cascodes, and the lower mirror device is in triode by design.
    point = readings[process, gm]
    low, g, high = point["g_low_v"], point["g_v"], point["g_high_v"]
    check("booster_output_range", low < g < high,
          f"booster output {g * 1000:.1f} mV at {where(process, gm)} is outside "
          f"{low * 1000:.1f} to {high * 1000:.1f} mV, where its output cascodes are saturated")


@pytest.mark.parametrize("process, gm", POINTS)
def test_gain_agrees_with_gm_ro(readings, process, gm):
    point = readings[process, gm]
    assert 10 ** (point["gain_db"] / 20) == pytest.approx(hand_gain(point), rel=0.25)


@pytest.mark.parametrize("process, gm", POINTS)
def test_supply_current_from_the_mirror_ratios(readings, process, gm):
    # 2.5 uA bias, a tail of 6 and two legs of 1/4 of it, and two folded branches of 17 legs
    # less half the tail
    reference = 2.5
    leg = reference / 4
    hand = reference + 6 * reference + 2 * leg + 2 * (17 * leg - 3 * reference)
    assert readings[process, gm]["supply_ua"] == pytest.approx(hand, rel=0.05)


def test_loop_gain_below_booster_gain(readings):
    # the cascode follows g into the quad side with a gain below one
    for point in readings.values():
        assert 0 < point["gain_db"] - point["loop_gain_db"] < 20


def test_missing_figure_fails(tmp_path):
    body = study_body(66.4)
    assert "print gain_db fu_mhz" in body
    body = body.replace("print gain_db fu_mhz", "print fu_mhz", 1)
    with pytest.raises(SpiceError, match="printed no gain_db"):
        read(body, "tt", tmp_path)


def test_garbled_deck_fails(tmp_path):
    body = study_body(66.4)
    line = "xbooster ref sense g iref vdd 0 tq_booster"
    assert line in body
    with pytest.raises(SpiceError, match="(?i)error"):
        read(body.replace(line, "xbooster ref sense g iref tq_booster", 1), "tt", tmp_path)
