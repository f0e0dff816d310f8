import math

import pytest

from misses import check
from trodequad import ROOT, cell_predict, equations
from trodequad.cell import integrator_netlist, quad_netlist
from trodequad.cell_predict import (
    FIGURES, bias_currents, cell_rows, compare_cell, compensation_f, lag_deg, lag_parts_deg,
    miss_message, predict_cell, predicted_figures, saturation_kf, worst_cell_row,
)
from trodequad.cli import main
from trodequad.corners import corners
from trodequad.equations import EquationError
from trodequad.spice import cells_include
from trodequad.fit import START_FIT, read_fit
from trodequad.integrator import design_vcm_v, parse_integrator, read_integrator
from trodequad.predict import PredictionError

CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "tq_integrator.sizes.toml"
START = ROOT / "design" / "tq_integrator.start.sizes.toml"
OFF_OPTIMUM = CASES / "integrator_off_optimum.sizes.toml"
# the sized cell as committed, and the off-optimum cell (n = 2, L1 = 4 um) with its netlists in tests/cases
CELLS = {
    "sized": (SIZES, ROOT / "cells" / "tq_quad.spice", ROOT / "cells" / "tq_integrator.spice"),
    "off_optimum": (OFF_OPTIMUM, CASES / "integrator_off_optimum_quad.spice", CASES / "integrator_off_optimum.spice"),
}
CORNERS = corners()
TT = next(corner for corner in CORNERS if corner.name == "tt")


@pytest.fixture(scope="module")
def fit():
    return read_fit(vcm_v=design_vcm_v())


@pytest.fixture(scope="module")
def comparisons(fit, tmp_path_factory):
    found = {}
    for name, (sizes_path, quad, integrator) in CELLS.items():
        folder = tmp_path_factory.mktemp(name)
        include = cells_include(folder, [quad.read_text(), integrator.read_text()])
        sizes = read_integrator(sizes_path)
        found[name] = compare_cell(name, sizes, read_fit(vcm_v=sizes.vcm_v), CORNERS, include, folder)
    return found


@pytest.mark.parametrize("figure", list(FIGURES))
@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
@pytest.mark.parametrize("cell", list(CELLS))
def test_cell_prediction_within_its_limit(comparisons, cell, corner, figure):
    rows, _ = comparisons[cell]
    row = next(row for row in rows if row["corner"] == corner and row["figure"] == figure)
    check(f"cell_prediction_{cell}_{corner}_{figure}", row["passed"],
          f"{cell} at {corner}: predicted {row['name']} {row['predicted']:.4g} {row['unit']}, simulated "
          f"{row['simulated']:.4g}, {row['deviation'] * 100:+.1f} %")


@pytest.mark.parametrize("sizes_path, quad, integrator", [CELLS["off_optimum"]])
def test_off_optimum_netlists_are_the_writers(sizes_path, quad, integrator):
    sizes = read_integrator(sizes_path)
    assert quad_netlist(sizes.quad) == quad.read_text()
    assert integrator_netlist(sizes) == integrator.read_text()


def test_lag_at_the_predicted_f1deg_is_one_degree(fit):
    prediction = predict_cell(read_integrator(SIZES), fit, TT)
    frequency, model = prediction["f1deg_hz"], prediction["model"]
    assert lag_deg(frequency, model) == pytest.approx(1.0, abs=1e-6)
    assert sum(lag_parts_deg(frequency, model).values()) == pytest.approx(1.0, abs=1e-6)
    # the started quad leads, so its part of the lag is negative
    assert prediction["lag_parts_deg"]["quad"] < 0 < prediction["lag_parts_deg"]["booster"]


# supply from the mirror ratios

@pytest.fixture(scope="module")
def start_fit():
    return read_fit(START_FIT)


def test_supply_of_the_started_cell_by_hand(start_fit):
    # ibias 5 uA into a diode of two 1/4 um units, so every 1/4 um copy carries 2.5 uA
    # booster: tail 12/2 over bias 2/2, 15 uA; legs 0.5/2 over 2/2, 0.625 uA; sinks 20.4/4 over
    # the replica sink 1.2/4, 17 x 0.625 = 10.625 uA; from vdd 2.5 + 2 x 0.625 + 2 x 10.625 = 25 uA
    # cmfb: two tails of 2.5 uA; follower sink 0.5/4 over the 2/4 um diode, 1.25 uA
    fit = start_fit
    sizes = read_integrator(START)
    currents = bias_currents(sizes)
    assert currents["tail"] == pytest.approx(15e-6, rel=1e-9)
    assert currents["sink"] == pytest.approx(10.625e-6, rel=1e-9)
    prediction = predict_cell(sizes, fit, TT)
    branches = prediction["branches"]
    assert branches["reference"] == pytest.approx(5e-6, rel=1e-9)
    assert branches["boosters"] == pytest.approx(2 * 25e-6, rel=1e-9)
    assert branches["cmfb"] == pytest.approx(5e-6, rel=1e-9)
    assert branches["follower"] == pytest.approx(1.25e-6, rel=1e-9)

    # the side current by the triode law at the predicted vtune, each unit of M1 and M2
    device = fit.device("tt", "nmos")
    vds = prediction["vtune_v"]
    side = 0.0
    for part in (sizes.quad.m1, sizes.quad.m2):
        finger, length = part.finger_um, part.l_um
        slope = cell_predict.slope_factor(device, length)
        side += part.units * finger / length * device.mu_cox(length, finger) * (
            device.vov(length, finger) * vds - slope * vds**2 / 2)
    # `trodequad predict --cell --sizes design/tq_integrator.start.sizes.toml --corner tt` of 2026-12-25, at its
    # vtune of 66.40 mV: 7.88 uA a side; the supply bench read 7.94 uA in the loads when the start point was committed
    assert side == pytest.approx(7.88e-6, rel=0.005)
    assert branches["loads"] == pytest.approx(3 * side, rel=1e-9)
    assert prediction["idd_a"] == pytest.approx(61.25e-6 + 3 * side, rel=1e-9)


def changed(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_supply_follows_the_ratios_of_its_own_file(start_fit):
    fit = start_fit
    text = START.read_text()
    # sinks of 22.1/4 um (17 fingers of 1.3 um) over the 1.2/4 um replica: 0.625 x 22.1/1.2 = 11.5104 uA
    wider = parse_integrator(changed(text, "[booster.sink]\nw_um = 20.4", "[booster.sink]\nw_um = 22.1"))
    prediction = predict_cell(wider, fit, TT)
    assert prediction["branches"]["boosters"] / 2 == pytest.approx(2.5e-6 + 1.25e-6 + 2 * 0.625e-6 * 22.1 / 1.2, rel=1e-9)

    # a tail of 24/2 um carries 30 uA, more than the two sinks' 21.25 uA, so the folding legs starve
    starved = parse_integrator(changed(text, "[booster.tail]\nw_um = 12", "[booster.tail]\nw_um = 24"))
    with pytest.raises(PredictionError, match="not more than half its tail of 30 uA"):
        predict_cell(starved, fit, TT)
    with pytest.raises(EquationError, match="folding legs carry no current"):
        equations.booster_supply_a(2.5e-6, 0.625e-6, 10e-6, 20e-6)


# booster, cascode and device terms

def test_booster_unity_from_gm_over_2_pi_c():
    # the started compensation, one 8 x 8 um plate: 1.5 fF/um2 x 64 um2 + 40 aF/um x 32 um = 97.28 fF,
    # so 200 uS gives 200e-6/(2 pi 97.28e-15) = 327.21 MHz; the sized plate of 7.62 um:
    # 1.5 x 58.0644 + 0.04 x 30.48 = 87.0966 + 1.2192 = 88.3158 fF
    part = read_integrator(START).booster["compensation"]
    assert compensation_f(part) == pytest.approx(97.28e-15, rel=1e-9, abs=0)
    assert equations.booster_unity_hz(200e-6, 97.28e-15) == pytest.approx(327.21e6, rel=1e-5)
    sized = read_integrator(SIZES).booster["compensation"]
    assert compensation_f(sized) == pytest.approx(88.3158e-15, rel=1e-9, abs=0)


def test_booster_of_the_started_cell_near_its_bench(fit):
    # the pair at 7.5 uA, IC about 0.2, so gm is near I/(n UT): 7.5 uA/(1.28 x 25.87 mV) = 226 uS; the
    # operating point of the gm bench at tt reads 208.7 uS for the pair at 7.77 uA
    model = predict_cell(read_integrator(SIZES), fit, TT)["model"]
    assert 0.1 < model["pair_ic"] < 0.3
    assert model["gm_pair_s"] == pytest.approx(208.7e-6, rel=0.10)
    assert model["gm_pair_s"] < 7.5e-6 / (1.28 * 0.02587)


def test_ekv_gm_at_an_inversion_coefficient_of_two():
    # at IC = 2, 2/(1 + sqrt(1 + 8)) = 1/2, so gm = I/(2 n UT) = I_spec/(n UT)
    ut = equations.thermal_voltage_v(27.0)
    assert ut == pytest.approx(0.0258651, rel=1e-5)
    spec = 2 * 1.3 * 400e-6 * 10 * ut**2
    assert equations.inversion_coefficient(2 * spec, 1.3, 400e-6, 10, 27.0) == pytest.approx(2.0, rel=1e-12)
    assert equations.saturation_gm_s(2 * spec, 1.3, 400e-6, 10, 27.0) == pytest.approx(spec / (1.3 * ut), rel=1e-12)
    # weak inversion gives I/(n UT), strong inversion approaches the square law from below
    assert equations.saturation_gm_s(1e-9, 1.3, 400e-6, 10, 27.0) == pytest.approx(1e-9 / (1.3 * ut), rel=1e-3)
    square = math.sqrt(2 * 400e-6 * 10 * 1e-3 / 1.3)
    assert 0.95 * square < equations.saturation_gm_s(1e-3, 1.3, 400e-6, 10, 27.0) < square


def test_noise_factor_from_strong_to_weak_inversion():
    assert equations.saturation_noise_factor(0.8, 0.0) == pytest.approx(0.6, rel=1e-12)
    assert equations.saturation_noise_factor(0.8, 1.0) == pytest.approx(0.7, rel=1e-12)
    assert equations.saturation_noise_factor(0.8, 1e6) == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("vcm, above", [(0.6, 1.0), (0.7, 1.0), (0.5, 1.05)])
def test_saturation_flicker_near_or_below_the_fit_at_200_mv(vcm, above):
    # at 0.6 and 0.7 V the saturated device's flicker lies below the triode fit's at 200 mV; at 0.5 V
    # 200 mV lies close to VDSSAT, and the nmos at tt reads 1.8 % above it in the test run of 2026-12-25
    from trodequad.fit import fit_file

    fit = read_fit(fit_file(vcm), vcm_v=vcm)
    for corner in CORNERS:
        for polarity in ("nmos", "pmos"):
            device = fit.device(corner.name, polarity)
            kf = saturation_kf(device, 4.0, 2.0)
            assert 0 < kf < above * device.flicker_kf(4.0, 0.2, 2.0)


def test_boosted_cascode_lag_is_the_booster_lag_for_an_integrator():
    # A = fu/(j f) with fu = 300 MHz at 4 MHz is -j 75; (1 - j75)/(2 - j75) lags by 0.7637 degree against
    # (4/300) rad = 0.7639 degree by booster_lag_deg
    gain = 300e6 / (1j * 4e6)
    lag = equations.boosted_cascode_lag_deg(gain, 100e-6, 0.0, 100e-6, 0.0, 4e6)
    assert lag == pytest.approx(0.7637, abs=2e-4)
    assert lag == pytest.approx(equations.booster_lag_deg(4e6, 300e6, 100e-6, 100e-6), rel=1e-3)


def test_cascode_gate_adds_its_own_f_over_ft():
    # a booster too fast to lag leaves w (Cgs + Cgd)/gm_cas = 2 pi 4 MHz x 6 fF/100 uS = 1.508 mrad = 0.0864 degree
    gain = 1e15 / (1j * 4e6)
    lag = equations.boosted_cascode_lag_deg(gain, 100e-6, 0.0, 100e-6, 0.0, 4e6, cgs_f=5e-15, cgd_f=1e-15)
    assert lag == pytest.approx(math.degrees(2 * math.pi * 4e6 * 6e-15 / 100e-6), rel=1e-4)


def test_drain_node_loss_is_divided_by_the_booster_gain():
    gain = 300e6 / (1j * 4e6)
    plain = equations.drain_node_loss_deg(4e6, 1e-12, 100e-6, 100e-6)
    without = equations.boosted_cascode_lag_deg(gain, 100e-6, 0.0, 100e-6, 0.0, 4e6)
    with_node = equations.boosted_cascode_lag_deg(gain, 100e-6, 0.0, 100e-6, 1e-12, 4e6)
    assert plain > 5
    assert abs(with_node - without) < plain / abs(gain)


def test_mirror_leak_by_hand():
    assert equations.mirror_leak(0.0, 6e6) == 0
    assert equations.mirror_leak(6e6, 6e6) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_higher_vtune_lowers_the_booster_noise(fit):
    sizes = read_integrator(SIZES)
    low, high = (predict_cell(sizes, fit, TT, vtune) for vtune in (0.05, 0.09))
    gains = [prediction["model"]["g_side_s"] / prediction["gm_s"] for prediction in (low, high)]
    assert gains[1] < gains[0]
    assert high["noise_parts"]["boosters"] < low["noise_parts"]["boosters"]
    assert high["noise_parts"]["quad"] < low["noise_parts"]["quad"]


def test_noise_groups_add_in_power(fit):
    prediction = predict_cell(read_integrator(SIZES), fit, TT)
    parts = prediction["noise_parts"]
    assert set(parts) == set(cell_predict.NOISE_GROUPS)
    assert prediction["noise_v_per_rthz"] == pytest.approx(math.sqrt(sum(part**2 for part in parts.values())), rel=1e-12)
    assert parts["cmfb"] == 0 and 0 < parts["bias"] < 0.3 * parts["boosters"]


# the comparison and the worst row

def rows_of(*deviations):
    rows = []
    for index, change in enumerate(deviations):
        rows += [dict(row, corner=f"corner{index}") for row in cell_rows(
            "case", "tt", {figure: 1 + change for figure in FIGURES}, {figure: 1.0 for figure in FIGURES})[:1]]
    return rows


@pytest.mark.parametrize("deviations, worst", [((-0.2, 0.25), 0.25), ((0.25, -0.2), 0.25), ((-0.35, 0.3), -0.35),
                                               ((0.3, -0.35), -0.35)])
def test_worst_row_in_either_order(deviations, worst):
    assert worst_cell_row(rows_of(*deviations))["deviation"] == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("deviations, first", [((0.31, -0.4), "corner0"), ((-0.4, 0.31), "corner0"),
                                               ((0.1, -0.301), "corner1")])
def test_miss_names_the_first_in_either_order(deviations, first):
    message = miss_message(rows_of(*deviations))
    assert f"the first case {first} vtune_mv" in message
    assert miss_message(rows_of(0.29, -0.29)) is None


def test_worst_of_nothing_or_nan_fails():
    with pytest.raises(PredictionError, match="no prediction"):
        worst_cell_row([])
    with pytest.raises(PredictionError, match="deviation nan"):
        worst_cell_row([dict(rows_of(0.1)[0], deviation=float("nan"))])


# the command

def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def test_predict_cell_prints_four_figures_a_corner(capsys):
    assert main(["predict", "--cell"]) == 0
    found = figures_of(capsys.readouterr().out)
    assert sorted(found) == sorted(f"{corner.name}.{name}" for corner in CORNERS
                                   for name in ("vtune_mv", "f1deg_mhz", "vn_1mhz_nv", "idd_ua"))
    assert found["ss_hot.vtune_mv"] > found["tt.vtune_mv"] > found["ff_cold.vtune_mv"]


def test_predict_cell_at_one_corner(capsys):
    assert main(["predict", "--cell", "--sizes", str(OFF_OPTIMUM), "--corner", "tt"]) == 0
    assert sorted(figures_of(capsys.readouterr().out)) == ["tt.f1deg_mhz", "tt.idd_ua", "tt.vn_1mhz_nv", "tt.vtune_mv"]


def fake_benches(factor):
    """Benches that read every prediction, the 1-degree frequency of tt over factor."""
    def simulate(include, sizes, chosen, folder, jobs=cell_predict.JOBS):
        found = {}
        for corner in chosen:
            figures = predicted_figures(predict_cell(sizes, read_fit(vcm_v=sizes.vcm_v), corner))
            f1deg = figures["f1deg"] / (factor if corner.name == "tt" else 1)
            found[corner.name] = {
                "gm": {"vtune_mv": figures["vtune"], "gm_us": 20.0, "f1deg_mhz": f1deg, "converged": 1},
                "noise": {"vn_1mhz_nv": figures["noise"], "converged": 1},
                "supply": {"idd_ua": figures["supply"], "converged": 1},
            }
        return found
    return simulate


@pytest.mark.parametrize("factor, status", [(1.299, 0), (1.301, 1)], ids=["inside", "past"])
def test_predict_cell_against_benches_around_30_percent(monkeypatch, tmp_path, capsys, factor, status):
    monkeypatch.setattr(cell_predict, "simulate_cell", fake_benches(factor))
    assert main(["predict", "--cell", "--simulate", "--folder", str(tmp_path)]) == status
    out, err = capsys.readouterr()
    assert "| tq_integrator | tt | f1deg_mhz (MHz) |" in out
    assert (tmp_path / "cell_tq_integrator" / "cells.spice").is_file()
    if status:
        assert err.count("\n") == 1
        assert "1 of 15 cell comparisons are beyond 30 %, the first tq_integrator tt f1deg_mhz" in err
        assert "(+30.1 %)" in err
    else:
        assert err == ""


def refused(capsys, argv, phrase):
    assert main(argv) == 1
    out, err = capsys.readouterr()
    assert phrase in err and err.count("\n") == 1, err
    assert out == ""


@pytest.mark.parametrize("options, phrase", [
    (["--sizes", str(CASES / "integrator_garbled.sizes.toml")], "not valid TOML"),
    (["--sizes", str(CASES / "integrator_missing.sizes.toml")], "cannot be read"),
    (["--sizes", str(CASES / "tq_quad_off_optimum.sizes.toml")], "unknown field"),
    (["--post-layout"], "--post-layout belongs to the quad's prediction"),
    (["--corner", "nokit_corner"], "corner 'nokit_corner' is not in the limits file"),
], ids=["garbled", "missing", "quad_file", "post_layout", "corner"])
def test_predict_cell_refuses(capsys, options, phrase):
    refused(capsys, ["predict", "--cell", *options], phrase)


def test_simulate_needs_the_cell(capsys):
    refused(capsys, ["predict", "--simulate"], "--simulate runs the integrator's benches, so it needs --cell")
