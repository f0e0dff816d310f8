import math
import re

import numpy
import pytest

from misses import check
from test_integrator_benches import INTEGRATOR, bench, cell_file, with_parameters
from trodequad import ROOT
from trodequad.spice import SpiceError, deck_text, run

CASES = ROOT / "tests" / "cases"
THD_STANDIN = CASES / "integrator_standin_thd_polynomial.spice"
OFFSET_STANDIN = CASES / "integrator_standin_offset_input.spice"
GAIN_STANDIN = CASES / "integrator_standin_gain_output.spice"

# drive and sampling of the thd bench
PEAK_V = 0.1
PERIOD_S = 10e-6
STEP_S = 10e-9
HARMONICS = range(2, 10)

THD_PRINT = "print gm_us converged vtune_mv thd_db\n"
SAMPLES = "last_periods.txt"
# linearize puts iout on the 10 ns grid of the tran, so one period is exactly 1000 samples
WAVEFORM = f"""linearize iout
wrdata {SAMPLES} iout
"""

VID_LIMIT_MV = 50

# a current pair of 0.5 A each way into the free outputs makes v(outp_free) - v(outn_free) the resistance of each
# output to ac ground. it is read this way rather than from device gds so that the boosted cascodes, the load
# stacks and the cmfb inputs are all in it
PROBES = """
iprobe_p 0 outp_free dc 0 ac 0
iprobe_n 0 outn_free dc 0 ac 0 180
"""
OUTPUT_RESISTANCE = """
alter vtuning acmag=0
alter iprobe_p acmag=0.5
alter iprobe_n acmag=0.5
ac lin 1 1m 1m
let rout_ohm = mag(v(outp_free) - v(outn_free))
print rout_ohm
"""


def committed_cell(folder):
    return cell_file(folder, INTEGRATOR.read_text())


def control_lines(body, lines):
    """The bench with lines run after its own measures, just ahead of .endc."""
    body, count = re.subn(r"^\.endc$", lambda match: lines.rstrip("\n") + "\n.endc", body, flags=re.MULTILINE)
    assert count == 1
    return body


def netlist_lines(body, lines):
    body, count = re.subn(r"^\.control$", lambda match: lines.strip("\n") + "\n\n.control", body, flags=re.MULTILINE)
    assert count == 1
    return body


def without_line(body, line):
    body, count = re.subn(rf"^{re.escape(line)}\n", "", body, flags=re.MULTILINE)
    assert count == 1
    return body


def dft_thd_db(folder):
    """THD over harmonics 2 to 9 by a rectangular DFT of the last period of the written output current."""
    samples = numpy.loadtxt(folder / SAMPLES)
    time, current = samples[:, 0], samples[:, 1]
    assert numpy.allclose(numpy.diff(time), STEP_S, rtol=1e-6)
    count = round(PERIOD_S / STEP_S)
    assert time[-1] - time[-count - 1] == pytest.approx(PERIOD_S, rel=1e-6)
    spectrum = numpy.abs(numpy.fft.rfft(current[-count:]))
    harmonics = math.sqrt(sum(spectrum[order] ** 2 for order in HARMONICS))
    return 20 * math.log10(harmonics / spectrum[1])


# thd against a second measure

@pytest.fixture(scope="module")
def thd_committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("thd_committed")
    title, body = bench("thd")
    assert body.count(THD_PRINT) == 1
    body = body.replace(THD_PRINT, THD_PRINT + WAVEFORM)
    found = run(deck_text(title, body, "tt", 27, 1.2, include=committed_cell(folder)), folder, "thd")
    return found, folder


def test_thd_against_dft(thd_committed):
    found, folder = thd_committed
    assert found["converged"] == 1
    assert found["gm_us"] == pytest.approx(20, rel=1e-3)

    dft_db = dft_thd_db(folder)
    check("thd_dft", abs(found["thd_db"] - dft_db) < 0.5,
          f"thd bench reads thd = {found['thd_db']:.3f} dB at tt, a DFT of the last period "
          f"{dft_db:.3f} dB")


def run_thd_standin(folder, parameters):
    title, body = bench("thd")
    return run(deck_text(title, with_parameters(body, parameters), "tt", 27, 1.2, include=THD_STANDIN), folder, "thd")


@pytest.mark.parametrize("k", [1.25, 12.0], ids=["k_near_50db", "k_near_30db"])
def test_thd_of_known_cubic(k, tmp_path):
    found = run_thd_standin(tmp_path, {"k": k})
    assert found["converged"] == 1

    # vid^3 of a sine puts 3/4 of its peak on the fundamental, against the linear term
    third = k * PEAK_V ** 2 / 4
    expected_db = 20 * math.log10(third / (1 - 3 * third))
    check("thd_cubic", abs(found["thd_db"] - expected_db) < 0.5,
          f"thd bench reads thd = {found['thd_db']:.3f} dB on a quad of cubic k = {k:g} /V^2, "
          f"against {expected_db:.3f} dB")


def test_thd_counts_the_second_harmonic(tmp_path):
    c2 = 0.2
    found = run_thd_standin(tmp_path, {"c2": c2})
    assert found["converged"] == 1

    expected_db = 20 * math.log10(c2 * PEAK_V / 2)
    check("thd_second_order", abs(found["thd_db"] - expected_db) < 0.5,
          f"thd bench reads thd = {found['thd_db']:.3f} dB on a quad of square term c2 = {c2:g} /V, "
          f"against HD2 = {expected_db:.3f} dB")


# offset

def with_series_source(body, side, volts):
    """The offset bench with a source between the input net and the cell pin that raises the pin by volts."""
    pins = {"inp": "xdut inp_cell inn ", "inn": "xdut inp inn_cell "}
    body, count = re.subn(r"^xdut inp inn ", pins[side], body, flags=re.MULTILINE)
    assert count == 1
    return netlist_lines(body, f"vseries {side}_cell {side} {volts:.9g}")


def test_offset_nominal(tmp_path):
    title, body = bench("offset")
    found = run(deck_text(title, body, "tt", 27, 1.2, include=committed_cell(tmp_path)), tmp_path, "offset")
    assert found["converged"] == 1
    check("offset_nominal", abs(found["vos_mv"]) < 1e-3,
          f"offset bench reads vos = {found['vos_mv']:.3e} mV on the committed cell at tt")


# a pin raised by the source needs the opposite vid to null, so inp gives -1 mV and inn +1 mV
@pytest.mark.parametrize("side, volts, expected_mv", [
    ("inp", 1e-3, -1.0), ("inp", -1e-3, 1.0), ("inn", 1e-3, 1.0), ("inn", -1e-3, -1.0),
], ids=["inp_raised", "inp_lowered", "inn_raised", "inn_lowered"])
def test_offset_of_series_source(side, volts, expected_mv, tmp_path):
    title, body = bench("offset")
    deck = deck_text(title, with_series_source(body, side, volts), "tt", 27, 1.2, include=committed_cell(tmp_path))
    found = run(deck, tmp_path, "offset")
    assert found["converged"] == 1
    check("offset_series_source", found["vos_mv"] == pytest.approx(expected_mv, rel=0.01),
          f"offset bench reads vos = {found['vos_mv']:.5f} mV with {1000 * volts:+g} mV in series with {side}, "
          f"against {expected_mv:+g} mV")


def run_offset_standin(folder, parameters):
    title, body = bench("offset")
    return run(deck_text(title, with_parameters(body, parameters), "tt", 27, 1.2, include=OFFSET_STANDIN),
               folder, "offset")


@pytest.mark.parametrize("vos", [0.03, -0.03], ids=["positive", "negative"])
def test_offset_of_standin(vos, tmp_path):
    found = run_offset_standin(tmp_path, {"vos": vos})
    assert found["converged"] == 1
    check("offset_standin", found["vos_mv"] == pytest.approx(1000 * vos, rel=0.01),
          f"offset bench reads vos = {found['vos_mv']:.4f} mV on a stand-in of input offset {1000 * vos:+g} mV")


# with curve = 0 the vtune search hits gm_target_us exactly, so the first step of the vid search, which takes the
# target as the slope, lands on the offset itself
@pytest.mark.parametrize("curve", [0, 10], ids=["gm_on_target", "gm_within_tolerance"])
@pytest.mark.parametrize("vos", [0.08, -0.08], ids=["positive", "negative"])
def test_offset_beyond_bound(vos, curve, tmp_path):
    found = run_offset_standin(tmp_path, {"vos": vos, "curve": curve})
    assert found["gm_us"] == pytest.approx(20, rel=1e-3)
    check("offset_bound", found["converged"] == 0 and abs(found["vos_mv"]) <= VID_LIMIT_MV * (1 + 1e-9),
          f"offset bench reads converged = {found['converged']:g} and vos = {found['vos_mv']:.4f} mV on a stand-in "
          f"of input offset {1000 * vos:+g} mV (curve = {curve:g} /V), beyond the {VID_LIMIT_MV} mV bound")


# dc gain

@pytest.fixture(scope="module")
def integrator_committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("integrator_committed")
    title, body = bench("integrator")
    body = control_lines(netlist_lines(body, PROBES), OUTPUT_RESISTANCE)
    return run(deck_text(title, body, "tt", 27, 1.2, include=committed_cell(folder)), folder, "integrator")


def test_dc_gain_against_output_resistance(integrator_committed):
    found = integrator_committed
    assert found["converged"] == 1
    assert found["gm_us"] == pytest.approx(20, rel=1e-3)

    expected = found["gm_us"] * 1e-6 * found["rout_ohm"]
    check("dc_gain_output_resistance", found["dc_gain"] == pytest.approx(expected, rel=0.10),
          f"integrator bench reads dc_gain = {found['dc_gain']:.2f} at tt, gm = {found['gm_us']:.4f} uS over "
          f"the free outputs' {found['rout_ohm'] / 1e6:.3f} Mohm gives {expected:.2f}")


@pytest.mark.parametrize("r_out", [10e6, 20e6], ids=["10meg", "20meg"])
def test_dc_gain_of_standin(r_out, tmp_path):
    title, body = bench("integrator")
    body = control_lines(netlist_lines(with_parameters(with_parameters(body, {"r_out": r_out}), {"r_out": r_out}, "xfree"), PROBES), OUTPUT_RESISTANCE)
    found = run(deck_text(title, body, "tt", 27, 1.2, include=GAIN_STANDIN), tmp_path, "integrator")
    assert found["converged"] == 1
    assert found["rout_ohm"] == pytest.approx(r_out, rel=1e-3)

    expected = found["gm_us"] * 1e-6 * r_out
    check("dc_gain_standin", found["dc_gain"] == pytest.approx(expected, rel=0.02),
          f"integrator bench reads dc_gain = {found['dc_gain']:.3f} on a stand-in of gm = {found['gm_us']:.4f} uS "
          f"and {r_out / 1e6:g} Mohm on each output, against {expected:.3f}")


# garbled and missing measures

@pytest.mark.parametrize("replacement", ["", "fourier 100k iout_missing\n"], ids=["removed", "wrong_vector"])
def test_thd_without_fourier_fails(replacement, tmp_path):
    title, body = bench("thd")
    body, count = re.subn(r"^fourier 100k iout\n", replacement, body, flags=re.MULTILINE)
    assert count == 1
    message = ""
    try:
        found = run(deck_text(title, body, "tt", 27, 1.2, include=THD_STANDIN), tmp_path, "thd")
    except SpiceError as error:
        found, message = None, str(error)
    check("thd_without_fourier", found is None,
          f"thd bench with its fourier line {'garbled' if replacement else 'removed'} still ran and read {found}")
    assert "is not available" in message


def test_integrator_without_dc_gain_is_caught(tmp_path):
    title, body = bench("integrator")
    body, count = re.subn(r"^(print gm_us .*) dc_gain( .*)$", r"\1\2", body, flags=re.MULTILINE)
    assert count == 1
    found = run(deck_text(title, body, "tt", 27, 1.2, include=GAIN_STANDIN), tmp_path, "integrator")

    # the runner reads whatever is printed, so the figure must be missing rather than read from a stale vector
    assert found["converged"] == 1
    check("dc_gain_missing", "dc_gain" not in found,
          f"integrator bench whose print omits dc_gain still gives dc_gain = {found.get('dc_gain')}")
    with pytest.raises(KeyError):
        found["dc_gain"]


@pytest.mark.parametrize("garble", ["unset", "twice"])
def test_integrator_garbled_dc_gain_fails(garble, tmp_path):
    title, body = bench("integrator")
    if garble == "unset":
        body = without_line(body, 'set gain_text = "$&gain"')
    else:
        body, count = re.subn(r"^print gm_us ", "print dc_gain gm_us ", body, flags=re.MULTILINE)
        assert count == 1
    with pytest.raises(SpiceError, match="gain_text: no such variable|dc_gain is printed more than once"):
        run(deck_text(title, body, "tt", 27, 1.2, include=GAIN_STANDIN), tmp_path, "integrator")
