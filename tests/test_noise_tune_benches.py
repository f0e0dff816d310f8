import cmath
import math
import re

import pytest

from misses import check
from test_integrator_benches import INTEGRATOR, bench, cell_file, with_parameters
from trodequad import ROOT
from trodequad.cli import main
from trodequad.spice import deck_text, figures, run, run_log

CASES = ROOT / "tests" / "cases"
NOISE_STANDIN = CASES / "integrator_standin_noise.spice"
TUNE_STANDIN = CASES / "integrator_standin_tune.spice"
POINT = re.compile(r"^point: vtune (\S+) V, gm (\S+) uS, held (\S+), following (\S+)$", re.MULTILINE)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# the tune bench's grid, written with four digits as its template does
VTUNE_POINTS = [float(f"{0.01 * 25 ** (step / 24):.4g}") for step in range(25)]
FOLLOW_HZ = 10e3
HELD_V = 2e-3
FOLLOWED = 0.01
NO_POINT = (1e3, 0.0)

# defaults of integrator_standin_tune.spice
TUNE_DEFAULTS = {
    "gm_per_volt": 200e-6, "gm_volts": 0.0, "v_fall": 1e3, "g_side": 50e-6, "gm_cascode": 100e-6,
    "gain_high": 1e3, "gain_low": 100.0, "gain_from": 0.0, "gain_to": 1.0, "f_pole": 1e12,
    "vos_a": 0.0, "vos_b": 0.0, "offset_from": 0.0, "offset_to": 0.0,
}

# parameters, then the vtune of the least and the greatest working gm and the number of working points
TUNE_CASES = {
    "rising": ({}, 0.01, 0.25, 25),
    "gain_low_end": ({"gain_from": 0.03}, 0.03344, 0.25, 16),
    "gain_high_end": ({"gain_to": 0.15}, 0.01, 0.1462, 21),
    "gain_near_limit": ({"gain_high": 213}, 0.01, 0.25, 25),
    "offset_a_low": ({"vos_a": 3e-3, "offset_to": 0.02}, 0.02236, 0.25, 19),
    "offset_b_low": ({"vos_b": -3e-3, "offset_to": 0.02}, 0.02236, 0.25, 19),
    "offset_a_middle": ({"vos_a": -3e-3, "offset_from": 0.045, "offset_to": 0.09}, 0.01, 0.25, 20),
    "offset_b_within": ({"vos_b": 1.5e-3, "offset_to": 1}, 0.01, 0.25, 25),
    "falling": ({"gm_per_volt": 0, "gm_volts": 2e-6}, 0.25, 0.01, 25),
    "valley": ({"gm_volts": 0.4e-6}, 0.04372, 0.25, 25),
    "hill": ({"gm_per_volt": 1e-3, "v_fall": 0.05}, 0.25, 0.05, 25),
    "no_point": ({"gain_from": 1}, None, None, 0),
    "slow_booster": ({"f_pole": 750}, None, None, 0),
}

HAND_POINT = """
.control
set num_threads=1
set numdgt=10
op
let error_a_mv = 1000 * abs(v(xdut.xa) - v(vtune))
let error_b_mv = 1000 * abs(v(xdut.xb) - v(vtune))
print error_a_mv error_b_mv
ac lin 1 10k 10k
let gm_us = real(i(voutp) - i(voutn)) * 1e6
print gm_us
alter vinp acmag=0
alter vinn acmag=0
alter vtuning acmag=1
ac lin 1 10k 10k
let follow_a = mag(1 - v(xdut.xa))
let follow_b = mag(1 - v(xdut.xb))
print follow_a follow_b
.endc

.end
"""


def replaced(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    assert count == 1, pattern
    return text


def points(log):
    return [{"vtune": float(vtune), "gm_us": float(gm), "held": float(held) == 1, "following": float(following) == 1}
            for vtune, gm, held, following in POINT.findall(log)]


def run_tune(folder, include, parameters=None, process="tt", temp=27):
    title, body = bench("tune")
    if parameters:
        body = with_parameters(body, parameters)
    log = run_log(deck_text(title, body, process, temp, 1.2, include=include), folder, "tune")
    found = figures(log, str(folder / "tune.sp"))
    steps = points(log)
    assert [step["vtune"] for step in steps] == VTUNE_POINTS
    return found, steps


def spread(millivolts):
    if not millivolts:
        return "no point"
    return f"{len(millivolts)} points from {min(millivolts):g} to {max(millivolts):g} mV"


def standin_point(values, vtune):
    """gm at 10 kHz, the drain errors and the follow error |1 - v(x)| of the tune stand-in, by hand."""
    gain = values["gain_high"] if values["gain_from"] <= vtune < values["gain_to"] else values["gain_low"]
    loop = gain / (1 + 1j * FOLLOW_HZ / values["f_pole"])
    side = values["g_side"] / values["gm_cascode"]
    law = (values["gm_per_volt"] * vtune + values["gm_volts"] / vtune) * math.exp(-vtune / values["v_fall"])
    through = values["gm_cascode"] * (1 + loop) / (values["g_side"] + values["gm_cascode"] * (1 + loop))
    inside = values["offset_from"] <= vtune < values["offset_to"]
    errors = [abs((vtune + (values[name] if inside else 0)) * gain / (gain + 1 + side) - vtune)
              for name in ("vos_a", "vos_b")]
    follow = abs((1 + side) / (loop + 1 + side))
    return {"gm_us": (law * through).real * 1e6, "held": max(errors) <= HELD_V, "following": follow <= FOLLOWED}


# noise

@pytest.fixture(scope="module")
def noise_ff_cold(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_ff")
    title, body = bench("noise")
    return run(deck_text(title, body, "ff", -40, 1.2, include=cell_file(folder, INTEGRATOR.read_text())), folder, "noise")


def test_noise_against_balun_inoise(noise_ff_cold, tmp_path):
    title, body = bench("noise")
    body = replaced(body, r"^vinp inp vcm dc 0 ac 0\.5\nvinn inn vcm dc 0 ac 0\.5 180$",
                    "vdrive drive 0 dc 0 ac 1\neinp inp vcm drive 0 0.5\neinn inn vcm drive 0 -0.5")
    body = replaced(body, r"^noise v\(sense\) vinp ", "noise v(sense) vdrive ")
    body = replaced(body, r"^print gm_us converged vtune_mv vn_1mhz_nv$",
                    "let vn_balun_nv = inoise_spectrum * 1e9\nprint gm_us converged vtune_mv vn_balun_nv")
    balun = run(deck_text("noise bench driven through an ideal balun", body, "ff", -40, 1.2,
                          include=cell_file(tmp_path, INTEGRATOR.read_text())), tmp_path, "balun")

    assert noise_ff_cold["converged"] == 1 and balun["converged"] == 1
    assert balun["vtune_mv"] == pytest.approx(noise_ff_cold["vtune_mv"], rel=1e-4)
    check("noise_balun_inoise", balun["vn_balun_nv"] == pytest.approx(noise_ff_cold["vn_1mhz_nv"], rel=0.02),
          f"noise bench reads vn_1mhz = {noise_ff_cold['vn_1mhz_nv']:.3f} nV/rtHz at ff, -40 C, while ngspice's "
          f"inoise referred to one differential source through a balun is {balun['vn_balun_nv']:.3f} nV/rtHz")


@pytest.fixture(scope="module")
def noise_resistors(tmp_path_factory):
    title, body = bench("noise")
    results = {}
    for ohms in (100e3, 200e3):
        folder = tmp_path_factory.mktemp(f"noise_{ohms / 1e3:g}k")
        deck = deck_text(title, with_parameters(body, {"r_side": ohms}), "tt", 27, 1.2, include=NOISE_STANDIN)
        results[ohms] = run(deck, folder, "noise")
    return results


@pytest.mark.parametrize("ohms", [100e3, 200e3], ids=["100k", "200k"])
def test_noise_of_side_resistors_by_hand(noise_resistors, ohms):
    found = noise_resistors[ohms]
    assert found["converged"] == 1
    assert found["gm_us"] == pytest.approx(20, rel=1e-3)
    assert found["vtune_mv"] == pytest.approx(100, rel=1e-3)

    # one resistor on each side, uncorrelated, so the differential current carries twice the power of one
    current = math.sqrt(2 * 4 * BOLTZMANN * (27 + KELVIN) / ohms)
    hand_nv = current / (found["gm_us"] * 1e-6) * 1e9
    check("noise_resistor_hand", found["vn_1mhz_nv"] == pytest.approx(hand_nv, rel=0.03),
          f"noise bench reads vn_1mhz = {found['vn_1mhz_nv']:.4f} nV/rtHz with {ohms / 1e3:g} kOhm from each drain "
          f"to vss, against sqrt(2 * 4kT/R) / Gm = {hand_nv:.4f} nV/rtHz")


def test_noise_scales_with_side_resistance(noise_resistors):
    ratio = noise_resistors[200e3]["vn_1mhz_nv"] / noise_resistors[100e3]["vn_1mhz_nv"]
    check("noise_resistor_scaling", ratio == pytest.approx(1 / math.sqrt(2), rel=0.01),
          f"doubling the side resistance moves vn_1mhz by {ratio:.4f}, against 1/sqrt(2) = {1 / math.sqrt(2):.4f}")


# tune on the stand-in

@pytest.mark.parametrize("case", list(TUNE_CASES))
def test_tune_on_standin(case, tmp_path):
    parameters, least_v, greatest_v, working = TUNE_CASES[case]
    values = TUNE_DEFAULTS | parameters
    found, steps = run_tune(tmp_path, TUNE_STANDIN, parameters)

    hand = [standin_point(values, vtune) for vtune in VTUNE_POINTS]
    for step, expected in zip(steps, hand):
        assert step["gm_us"] == pytest.approx(expected["gm_us"], rel=1e-4), step
    chosen = [(expected["gm_us"], vtune) for vtune, expected in zip(VTUNE_POINTS, hand)
              if expected["held"] and expected["following"]]
    assert len(chosen) == working
    if chosen:
        assert (min(chosen)[1], max(chosen)[1]) == (least_v, greatest_v)
    least_us, greatest_us = (min(chosen)[0], max(chosen)[0]) if chosen else NO_POINT

    reading = (found["gm_min_us"], found["gm_max_us"], found["points_working"])
    held = [1000 * step["vtune"] for step, expected in zip(steps, hand) if step["held"] != expected["held"]]
    following = [1000 * step["vtune"] for step, expected in zip(steps, hand)
                 if step["following"] != expected["following"]]
    passed = (not held and found["points_working"] == working
              and found["gm_min_us"] == pytest.approx(least_us, rel=1e-4)
              and found["gm_max_us"] == pytest.approx(greatest_us, rel=1e-4))
    check(f"tune_{case}", passed,
          f"tune bench on the stand-in ({case}) reads gm_min, gm_max, points = {reading[0]:g} uS, {reading[1]:g} uS, "
          f"{reading[2]:g}, against {least_us:g} uS, {greatest_us:g} uS, {working} by hand; its held flag departs "
          f"from the hand value at {spread(held)} and its following flag from |1 - v(x)| <= {FOLLOWED:g} at "
          f"{spread(following)}")


def test_slow_booster_case_needs_the_magnitude():
    # the slow booster's loop gain at 10 kHz is 34 dB and nearly -90 degrees, so the real part of 1 - v(xa)
    # stays inside 1 % while its magnitude does not
    values = TUNE_DEFAULTS | TUNE_CASES["slow_booster"][0]
    loop = values["gain_high"] / (1 + 1j * FOLLOW_HZ / values["f_pole"]) / (1 + values["g_side"] / values["gm_cascode"])
    assert 20 * math.log10(abs(loop)) < 40
    follow = 1 / (1 + loop)
    assert abs(follow) > FOLLOWED > abs(follow.real)
    assert math.degrees(cmath.phase(loop)) < -80


# tune on the real cell

@pytest.fixture(scope="module")
def tune_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tune_tt")
    return run_tune(folder, cell_file(folder, INTEGRATOR.read_text()))


def hand_point(folder, vtune):
    title, body = bench("gm")
    circuit = replaced(body.split(".control")[0], r"^\.param vtune=\S+$", f".param vtune={vtune:.9g}")
    cell = cell_file(folder, INTEGRATOR.read_text())
    return run(deck_text("integrator at a hand-set vtune", circuit + HAND_POINT, "tt", 27, 1.2, include=cell),
               folder, "point")


def test_tune_range_on_cell(tune_tt):
    found, steps = tune_tt
    working = [step for step in steps if step["held"] and step["following"]]
    assert found["points_working"] == len(working)
    check("tune_range_tt", found["gm_min_us"] <= 10 and found["gm_max_us"] >= 40,
          f"tune bench at tt reads gm_min = {found['gm_min_us']:.4f} uS and gm_max = {found['gm_max_us']:.4f} uS "
          f"over {found['points_working']:g} working points, against at most 10 and at least 40 uS")


@pytest.mark.parametrize("end", ["lowest", "highest"])
def test_tune_end_against_hand_point(tune_tt, end, tmp_path):
    found, steps = tune_tt
    working = [step for step in steps if step["held"] and step["following"]]
    assert working
    step = working[0] if end == "lowest" else working[-1]
    figure = "gm_min_us" if end == "lowest" else "gm_max_us"
    point = hand_point(tmp_path, step["vtune"])

    assert max(point["error_a_mv"], point["error_b_mv"]) <= HELD_V * 1e3
    assert max(point["follow_a"], point["follow_b"]) <= FOLLOWED
    check(f"tune_{end}_by_hand", point["gm_us"] == pytest.approx(found[figure], rel=1e-3),
          f"tune bench reads {figure} = {found[figure]:.5f} uS, the gm bench's circuit at the {end} working "
          f"vtune = {1000 * step['vtune']:g} mV gives {point['gm_us']:.5f} uS")


def test_tune_point_below_lowest_fails_by_hand(tune_tt, tmp_path):
    found, steps = tune_tt
    index = next(index for index, step in enumerate(steps) if step["held"] and step["following"])
    assert index > 0, "every point from the bottom of the range works, so no dropped point is left to check"
    below = steps[index - 1]
    point = hand_point(tmp_path, below["vtune"])
    error_mv = max(point["error_a_mv"], point["error_b_mv"])
    follow = max(point["follow_a"], point["follow_b"])
    check("tune_excluded_by_hand", error_mv > HELD_V * 1e3 or follow > FOLLOWED,
          f"tune bench drops vtune = {1000 * below['vtune']:g} mV, where by hand the drain error is "
          f"{error_mv:.4f} mV and |1 - v(x)| is {follow:.5f}")


# garbled bench

def test_tune_without_print_line_fails(tmp_path, capsys):
    title, body = bench("tune")
    body = replaced(body, r"^print gm_min_us gm_max_us points_working\n", "")
    log = run_log(deck_text(title, body, "tt", 27, 1.2, include=TUNE_STANDIN), tmp_path, "tune")
    assert len(points(log)) == len(VTUNE_POINTS)
    found = figures(log)
    with pytest.raises(KeyError):
        found["gm_min_us"]

    deck = tmp_path / "garbled.sp"
    deck.write_text(f"{title}\n.include {TUNE_STANDIN}\n{body}")
    assert main(["deck", str(deck), "--folder", str(tmp_path / "deck")]) == 1
    assert "printed no figure" in capsys.readouterr().err
