import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from misses import check
from test_integrator_benches import INTEGRATOR, bench, cell_file, with_parameters
from trodequad import ROOT
from trodequad.integrator import read_integrator
from trodequad.spice import SpiceError, deck_text, run

CASES = ROOT / "tests" / "cases"
CMFB_GAIN = CASES / "integrator_standin_loop_cmfb_gain.spice"
TWO_POLE = CASES / "integrator_standin_peaking_two_pole.spice"
WINDOW = CASES / "integrator_standin_loop_window.spice"

VDD = 1.2
VCM = read_integrator(ROOT / "design" / "tq_integrator.sizes.toml").vcm_v
SHIFTED_VCM = round(VCM + 0.01, 6)
CORNERS = {"ss": ("ss", 85.0), "tt": ("tt", 27.0)}

# loop bench decisions
RUN_US = 20
WINDOW_V = 50e-3
RAIL_V = 0.2
# an escape inside the first steps of 10 ns, far below the 0.43 us of the committed cell
PROMPT_US = 0.05

# cmfb stand-in of finite loop gain, offsets that leave the mean on either side of vcm
LOOP_GAIN = 50
CM_OFFSETS = {"above": 20e-3, "below": -20e-3}

# two-pole stand-in, the margin of each loop set by its first pole
POLE_GAIN = 1000
SECOND_POLE_HZ = 10e6
PEAKING_TOLERANCE_DB = 0.2
# margins in degrees of booster side a, side b and the cmfb, the worse booster side on a, then on b
PEAKING_CASES = {
    "booster_45_cmfb_60": (45, 75, 60),
    "booster_60_cmfb_45": (75, 60, 45),
}

# window stand-in: its outputs settle with c_out / g_out at vcm + shift +- split
WINDOW_TAU_S = 1e-12 / 10e-6
OPEN = {"gm_per_volt": 0}
# shift and split of cell a, then of cell b, and the expected out_of_latch
# the splits are set 10 mV inside or past a rail from the committed vcm; at vcm = 0.5 V the upper rail lies
# 0.5 V away and the lower 0.3 V, so an output 10 mV past the upper rail takes its twin below the lower one
NEARER_RAIL_V = min(VCM - RAIL_V, VDD - RAIL_V - VCM)
PAST_HIGH_V = round(VDD - RAIL_V - VCM - 40e-3 + 0.01, 6)
PAST_LOW_V = round(VCM - RAIL_V - 40e-3 + 0.01, 6)
WINDOW_CASES = {
    "inside": ((49e-3, 0), (49e-3, 0), 1),
    "outside": ((51e-3, 0), (51e-3, 0), 0),
    "inside_either_sign": ((-49e-3, 0), (49e-3, 0), 1),
    "b_outside_below": ((49e-3, 0), (-51e-3, 0), 0),
    "rails_inside": ((0, round(NEARER_RAIL_V - 0.01, 6)), (0, -round(NEARER_RAIL_V - 0.01, 6)), 1),
    "outp_a_high": ((40e-3, PAST_HIGH_V), (0, 0), 0),
    "outn_a_high": ((40e-3, -PAST_HIGH_V), (0, 0), 0),
    "outp_b_low": ((0, 0), (-40e-3, -PAST_LOW_V), 0),
    "outn_b_low": ((0, 0), (-40e-3, PAST_LOW_V), 0),
}



def latching_copy(cell):
    """A test copy of the cell whose cmfb senses vcm instead of the outputs, so it has no authority over the mean."""
    text, count = re.subn(r"^(xcmfb_out_([pn])_1 cmo) out\2 ", r"\1 vcm ", cell, flags=re.MULTILINE)
    assert count == 2
    return "* test copy of tq_integrator with the cmfb sense gates on vcm\n" + text

def both_copies(body, parameters):
    return with_parameters(with_parameters(body, parameters), parameters, "xfree")


def replaced(body, pattern, replacement):
    body, count = re.subn(pattern, replacement, body, flags=re.MULTILINE)
    assert count == 1, pattern
    return body


def signed_mean(body):
    return replaced(body, r"^(print gm_us .*)$",
                    lambda match: f"let mean_mv = 1000 * (v(outp_free) + v(outn_free)) / 2\n{match.group(1)} mean_mv")


def closed_loop(frequency, gain, first_hz, second_hz):
    loop = gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    return loop / (1 + loop)


def phase_margin(gain, first_hz, second_hz):
    # |L|^2 = 1 is a quadratic in f^2
    a = 1 / (first_hz * second_hz) ** 2
    b = 1 / first_hz ** 2 + 1 / second_hz ** 2
    crossing = np.sqrt((-b + np.sqrt(b * b - 4 * a * (1 - gain ** 2))) / (2 * a))
    return 180 - np.degrees(np.arctan(crossing / first_hz) + np.arctan(crossing / second_hz))


def first_pole(margin):
    return brentq(lambda first_hz: phase_margin(POLE_GAIN, first_hz, SECOND_POLE_HZ) - margin, 1.0, SECOND_POLE_HZ,
                  xtol=1e-6)


def exact_peaking_db(margin):
    frequency = np.logspace(0, 11, 1_100_001)
    response = np.abs(closed_loop(frequency, POLE_GAIN, first_pole(margin), SECOND_POLE_HZ))
    return 20 * np.log10(response.max() / (POLE_GAIN / (1 + POLE_GAIN)))


def two_pole_parameters(margins):
    parameters = {}
    for loop, margin in zip(("a", "b", "cm"), margins):
        parameters |= {f"gain_{loop}": POLE_GAIN, f"f1_{loop}": first_pole(margin), f"f2_{loop}": SECOND_POLE_HZ}
    return parameters


def hand_escape_us(cell_a, cell_b):
    """First time both window stand-in means are inside the window, from the latched start."""
    time = np.linspace(0, RUN_US * 1e-6, 2_000_001)
    decay = np.exp(-time / WINDOW_TAU_S)
    error = np.maximum(*(np.abs(shift + (start - VCM - shift) * decay)
                         for (shift, _), start in ((cell_a, VDD), (cell_b, 0.0))))
    inside = np.flatnonzero(error <= WINDOW_V)
    return RUN_US if inside.size == 0 else time[inside[0]] * 1e6


def hand_out_of_latch(cell_a, cell_b):
    levels = [VCM + shift + sign * split for shift, split in (cell_a, cell_b) for sign in (1, -1)]
    means = [VCM + shift for shift, _ in (cell_a, cell_b)]
    return int(all(abs(mean - VCM) <= WINDOW_V for mean in means)
               and all(RAIL_V <= level <= VDD - RAIL_V for level in levels))


def decks():
    """Every run of the module by name, slowest first: title, body, corner and cell (a stand-in path or netlist text)."""
    title, body = bench("integrator")
    loop_title, loop_body = bench("loop")
    assert re.search(rf"^\.param vcm={VCM:g}$", body, flags=re.MULTILINE)
    assert re.search(rf"^tran 10n {RUN_US}u ", loop_body, flags=re.MULTILINE)
    no_start = replaced(loop_body, r"^\.ic .*\n", "")
    cell = INTEGRATOR.read_text()
    tt = CORNERS["tt"]

    runs = {}
    for corner in CORNERS:
        runs[f"latching_{corner}"] = (loop_title, loop_body, CORNERS[corner], latching_copy(INTEGRATOR.read_text()))
        runs[f"committed_{corner}"] = (loop_title, loop_body, CORNERS[corner], cell)
    runs["unlatched_committed"] = (loop_title, no_start, tt, cell)

    runs["mean_at_vcm"] = (title, signed_mean(body), tt, cell)
    shifted = replaced(body, rf"^\.param vcm={VCM:g}$", f".param vcm={SHIFTED_VCM:g}")
    runs["mean_at_shifted_vcm"] = (title, signed_mean(shifted), tt, cell)

    for side, offset in CM_OFFSETS.items():
        parameters = {"loop_gain": LOOP_GAIN, "offset": offset}
        runs[f"cm_offset_{side}"] = (title, both_copies(body, parameters), tt, CMFB_GAIN)
    runs["print_without_cm_error"] = (title, replaced(body, r"^(print gm_us .*) cm_error_mv( .*)$", r"\1\2"), tt,
                                      CMFB_GAIN)

    for case, margins in PEAKING_CASES.items():
        runs[f"peaking_{case}"] = (title, both_copies(body, two_pole_parameters(margins)), tt, TWO_POLE)

    for case, (cell_a, cell_b, _) in WINDOW_CASES.items():
        window_body = with_parameters(loop_body, OPEN | {"shift": cell_a[0], "split": cell_a[1]}, "xcell_a")
        window_body = with_parameters(window_body, OPEN | {"shift": cell_b[0], "split": cell_b[1]}, "xcell_b")
        runs[f"window_{case}"] = (loop_title, window_body, tt, WINDOW)
    runs["unlatched_standin"] = (loop_title, no_start, tt, WINDOW)
    return runs


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    jobs = {name: (job, tmp_path_factory.mktemp(name)) for name, job in decks().items()}

    def simulate(name):
        (title, body, (process, temp), cell), folder = jobs[name]
        include = cell if isinstance(cell, Path) else cell_file(folder, cell)
        try:
            return run(deck_text(title, body, process, temp, VDD, include=include), folder, name)
        except SpiceError as error:
            return error

    # two ngspice processes at once, each on one thread as the benches set
    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(jobs, pool.map(simulate, jobs)))


def figures_of(runs, name):
    result = runs[name]
    if isinstance(result, SpiceError):
        pytest.fail(f"{name} did not run: {result}")
    return result


def test_mean_follows_a_shift_of_vcm(runs):
    low = figures_of(runs, "mean_at_vcm")
    high = figures_of(runs, "mean_at_shifted_vcm")
    assert low["converged"] == 1
    assert high["converged"] == 1

    shift_mv = 1000 * (SHIFTED_VCM - VCM)
    moved_mv = high["mean_mv"] - low["mean_mv"]
    check("integrator_mean_follows_vcm", moved_mv == pytest.approx(shift_mv, rel=0.10),
          f"output mean moves by {moved_mv:+.4f} mV ({low['mean_mv']:.4f} to {high['mean_mv']:.4f} mV) when vcm "
          f"moves by {shift_mv:+.1f} mV at tt")

    for figures, vcm in ((low, VCM), (high, SHIFTED_VCM)):
        hand_mv = abs(figures["mean_mv"] - 1000 * vcm)
        check("integrator_cm_error_of_mean", figures["cm_error_mv"] == pytest.approx(hand_mv, abs=2e-3),
              f"integrator bench reads cm_error = {figures['cm_error_mv']:.5f} mV at vcm = {vcm:g} V, its output "
              f"mean of {figures['mean_mv']:.4f} mV gives {hand_mv:.5f} mV")


@pytest.mark.parametrize("side", CM_OFFSETS)
def test_cm_error_reads_a_finite_loop_gain(runs, side):
    figures = figures_of(runs, f"cm_offset_{side}")
    offset = CM_OFFSETS[side]
    deviation = VCM * LOOP_GAIN / (1 + LOOP_GAIN) + offset - VCM
    assert (deviation > 0) == (side == "above")

    hand_mv = 1000 * abs(deviation)
    check("integrator_cm_error_loop_gain", figures["cm_error_mv"] == pytest.approx(hand_mv, rel=0.02),
          f"integrator bench reads cm_error = {figures['cm_error_mv']:.5f} mV on an ideal cmfb of loop gain "
          f"{LOOP_GAIN} and offset {1000 * offset:+.1f} mV, against {hand_mv:.5f} mV "
          f"(mean {1000 * deviation:+.5f} mV from vcm)")


@pytest.mark.parametrize("case", PEAKING_CASES)
def test_peaking_reads_its_own_loop(runs, case):
    figures = figures_of(runs, f"peaking_{case}")
    margin_a, margin_b, margin_cm = PEAKING_CASES[case]
    booster_db = max(exact_peaking_db(margin_a), exact_peaking_db(margin_b))
    cmfb_db = exact_peaking_db(margin_cm)
    assert abs(booster_db - cmfb_db) > 4 * PEAKING_TOLERANCE_DB

    check("integrator_booster_peaking_two_pole",
          abs(figures["booster_peaking_db"] - booster_db) <= PEAKING_TOLERANCE_DB,
          f"integrator bench reads booster_peaking = {figures['booster_peaking_db']:.4f} dB on booster loops of "
          f"{margin_a} (a) and {margin_b} (b) degrees, against {booster_db:.4f} dB")
    check("integrator_cmfb_peaking_two_pole", abs(figures["cmfb_peaking_db"] - cmfb_db) <= PEAKING_TOLERANCE_DB,
          f"integrator bench reads cmfb_peaking = {figures['cmfb_peaking_db']:.4f} dB on a cmfb loop of "
          f"{margin_cm} degrees, against {cmfb_db:.4f} dB")


def test_latching_copy_is_the_cell_less_its_cmfb_sense():
    def devices(text):
        return [line for line in text.splitlines() if line and not line.startswith("*")]

    cell = devices(INTEGRATOR.read_text())
    copy = devices(latching_copy(INTEGRATOR.read_text()))
    assert len(copy) == len(cell)
    changed = [(a, b) for a, b in zip(cell, copy) if a != b]
    assert [a.split()[0] for a, _ in changed] == ["xcmfb_out_p_1", "xcmfb_out_n_1"]
    assert all(b.split()[2] == "vcm" for _, b in changed)


@pytest.mark.parametrize("corner", CORNERS)
def test_loop_without_cmfb_stays_latched(runs, corner):
    latched = figures_of(runs, f"latching_{corner}")
    committed = figures_of(runs, f"committed_{corner}")
    assert latched["converged"] == 1
    assert committed["converged"] == 1

    check("loop_latching_copy", latched["out_of_latch"] == 0,
          f"loop bench reads out_of_latch = {latched['out_of_latch']:g} at {corner} on the copy without cmfb "
          f"sense, means {latched['mean_a_mv']:.1f} and {latched['mean_b_mv']:.1f} mV")
    check("loop_escape_run_length", latched["escape_us"] == pytest.approx(RUN_US, rel=1e-9),
          f"loop bench reads escape = {latched['escape_us']:.4f} us at {corner} on a loop that never leaves the "
          f"latch, against the run length of {RUN_US} us")
    check("loop_committed_escapes", committed["out_of_latch"] == 1 and committed["escape_us"] < RUN_US,
          f"loop bench reads out_of_latch = {committed['out_of_latch']:g} and escape = "
          f"{committed['escape_us']:.4f} us at {corner} on the committed cell")


@pytest.mark.parametrize("case", WINDOW_CASES)
def test_loop_window_and_rails(runs, case):
    figures = figures_of(runs, f"window_{case}")
    cell_a, cell_b, expected = WINDOW_CASES[case]
    assert hand_out_of_latch(cell_a, cell_b) == expected
    assert figures["mean_a_mv"] == pytest.approx(1000 * (VCM + cell_a[0]), abs=0.01)
    assert figures["mean_b_mv"] == pytest.approx(1000 * (VCM + cell_b[0]), abs=0.01)

    check("loop_window_decision", figures["out_of_latch"] == expected,
          f"loop bench reads out_of_latch = {figures['out_of_latch']:g} with means at "
          f"{figures['mean_a_mv']:.2f} and {figures['mean_b_mv']:.2f} mV and splits of {1000 * cell_a[1]:+.0f} and "
          f"{1000 * cell_b[1]:+.0f} mV, against {expected}")
    hand_us = hand_escape_us(cell_a, cell_b)
    check("loop_escape_hand", figures["escape_us"] == pytest.approx(hand_us, rel=0.02),
          f"loop bench reads escape = {figures['escape_us']:.4f} us on the window stand-in ({case}), against "
          f"{hand_us:.4f} us")


@pytest.mark.parametrize("cell", ["committed", "standin"])
def test_loop_started_unlatched_escapes_at_once(runs, cell):
    result = runs[f"unlatched_{cell}"]
    ran = not isinstance(result, SpiceError)
    check("loop_unlatched_start_runs", ran,
          f"loop bench without its .ic line fails on the {cell} cell, whose means start inside the window: {result}")
    check("loop_unlatched_start_prompt", result["escape_us"] < PROMPT_US and result["out_of_latch"] == 1,
          f"loop bench without its .ic line reads escape = {result['escape_us']:.4f} us and out_of_latch = "
          f"{result['out_of_latch']:g} on the {cell} cell")


def test_cm_error_is_read_by_name(runs):
    figures = figures_of(runs, "print_without_cm_error")
    assert "cmfb_peaking_db" in figures
    with pytest.raises(KeyError):
        figures["cm_error_mv"]
