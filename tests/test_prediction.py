"""The prediction check of the specification's step 3: Gm, the 1-degree frequency, the residual
Cgd1 - Cgd2 and the input noise at 1 MHz from the fit and the equations against ngspice, for the
sized quad, the off-optimum quad, six quads near balance and the extracted sized quad, at every
corner of the limits file, under the quad bench conditions."""
import math

import pytest

from misses import check
from trodequad import ROOT
from trodequad.corners import corners
from trodequad.fit import FitError, read_fit
from trodequad.integrator import design_vcm_v
from extraction import extract, generate
from trodequad.extracted import quad_couplings_f, variant, wiring_f
from trodequad.predict import (
    EXTRACTED_FIGURES, EXTRACTED_VARIANTS, LIMIT, QUADS, RESIDUAL_FLOOR_F, PredictionError, compare, compare_extracted,
    deviation, judge, predict_quad, simulate_quad, worst_row,
)
from trodequad.sizes import read_sizes
from trodequad.spice import SpiceError

CORNERS = corners()


@pytest.fixture(scope="module")
def fit():
    return read_fit(vcm_v=design_vcm_v())


@pytest.fixture(scope="module")
def results(fit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("prediction")
    found = {}
    for name, cell, sizes_path, figures in QUADS:
        sizes = read_sizes(ROOT / sizes_path)
        for corner in CORNERS:
            found[(name, corner.name)] = compare(name, cell, sizes, fit, corner, folder / name / corner.name, figures)
    return found


CASES = [(quad, figure) for quad, _, _, figures in QUADS for figure in figures]


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
@pytest.mark.parametrize("quad, figure", CASES)
def test_prediction_within_its_limit(results, quad, corner, figure):
    check_row(results[(quad, corner)][0], quad, corner, figure)


def check_row(rows, quad, corner, figure):
    row = next(row for row in rows if row["figure"] == figure)
    check(
        f"prediction_{quad}_{corner}_{figure}", row["passed"],
        f"{quad} at {corner}: predicted {figure} {row['predicted']:.4g} {row['unit']}, "
        f"simulated {row['simulated']:.4g}, {row['share'] * 100:.0f} % of the allowed error"
        + ("" if row["sense"] else ", of the wrong sense"),
    )


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
@pytest.mark.parametrize("quad", [name for name, *_ in QUADS if name.startswith("near05")])
def test_near_balanced_quads_are_near_balance(results, quad, corner):
    """Each case balanced at the quad bench's vcm = 0.5 V holds a residual under 0.5 % of the Cgd of one M1 side;
    the near_ and near06_ cases were balanced at 0.75 and 0.6 V, the common modes of earlier plans, and are kept as
    they were."""
    _, _, simulated = results[(quad, corner)]
    point = simulated["operating_point"]
    sizes = read_sizes(ROOT / dict((name, path) for name, _, path, _ in QUADS)[quad])
    cgd1 = sizes.m1.units * (point["m1a_cdg"] + point["m1a_cgdol"])
    assert abs(simulated["delta_cgd_f"]) < 0.005 * cgd1


# the extracted sized quad, from signoff's extraction of the generator's layout of the committed sizes

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    result, gds = generate(folder, ROOT / QUADS[0][2])
    assert result.returncode == 0, result.stderr
    netlist = folder / "tq_quad.extracted.spice"
    netlist.write_text(extract(folder / "root", ROOT / QUADS[0][2], gds))
    return netlist


@pytest.fixture(scope="module")
def extracted_results(fit, extracted, tmp_path_factory):
    folder = tmp_path_factory.mktemp("prediction_extracted")
    sizes = read_sizes(ROOT / QUADS[0][2])
    return {
        (name, corner.name): compare_extracted(extracted, sizes, fit, corner, folder / name / corner.name, name, flag, wiring)
        for name, flag, wiring in EXTRACTED_VARIANTS for corner in CORNERS
    }


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
@pytest.mark.parametrize("figure", EXTRACTED_FIGURES)
@pytest.mark.parametrize("name", [name for name, _, _ in EXTRACTED_VARIANTS])
def test_extracted_prediction_within_its_limit(extracted_results, name, figure, corner):
    check_row(extracted_results[(name, corner)][0], name, corner, figure)


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_extracted_quad_with_the_schematic_flag_and_no_wiring_is_the_schematic(results, extracted_results, corner):
    """With pre_layout = 1 and the wiring dropped, the extracted quad gives the schematic's figures again."""
    _, _, schematic = results[("sized", corner)]
    _, _, extracted = extracted_results[("extracted_flag1_no_wiring", corner)]
    assert extracted["f1deg_hz"] == pytest.approx(schematic["f1deg_hz"], rel=0.005, abs=0)
    assert extracted["delta_cgd_f"] == pytest.approx(schematic["delta_cgd_f"], rel=0.005, abs=0)


@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
def test_flag_and_wiring_shares_against_the_simulation(extracted_results, corner):
    """The predicted post-layout and wiring parts of the residual against the differences of the
    simulated variants, each a second simulation of its part."""
    found = {name: extracted_results[(name, corner)] for name, _, _ in EXTRACTED_VARIANTS}
    predicted = found["extracted"][1]["parts_f"]
    flag = found["extracted_no_wiring"][2]["delta_cgd_f"] - found["extracted_flag1_no_wiring"][2]["delta_cgd_f"]
    wiring = found["extracted"][2]["delta_cgd_f"] - found["extracted_no_wiring"][2]["delta_cgd_f"]
    assert predicted["post_layout"] == pytest.approx(flag, rel=0.05, abs=0)
    assert predicted["wiring"] == pytest.approx(wiring, rel=0.15, abs=0)
    assert flag < 0 < wiring


@pytest.mark.parametrize("quad", [name for name, *_ in QUADS])
def test_predicted_tuning_voltage_meets_the_bench(results, fit, quad):
    """The predicted VDS for 20 uS, from the fit with gm/VDS at that VDS, against the VDS that the bench's search
    found."""
    from trodequad.sizing.start import Start, tuned_vds

    sizes = read_sizes(ROOT / dict((name, path) for name, _, path, _ in QUADS)[quad])
    start = Start(sizes.n, sizes.m1.l_um, sizes.m2.l_um, sizes.m1.units, sizes.m1.finger_um, sizes.m2.finger_um, {})
    for corner in CORNERS:
        simulated = results[(quad, corner.name)][2]["vds_v"]
        assert tuned_vds(fit, corner.name, start, 20e-6) == pytest.approx(simulated, rel=0.05), corner.name


def test_residual_parts_sum_and_the_narrow_gate_carries_the_lead(results):
    """At the sized point the overlap that the wider M1 keeps nearly cancels the area term, and the fringe of
    the 0.42 um gate of M2 carries more than 60 % of the predicted lead, a lead as in the simulation."""
    _, predicted, simulated = results[("sized", "tt")]
    parts = predicted["parts_f"]
    assert sum(parts.values()) == pytest.approx(predicted["delta_cgd_f"], rel=1e-9, abs=0)
    assert simulated["lead_deg"] > 0 and predicted["sense"] == "lead"
    # the full test run of 2026-12-25 at tt: area -1079.4 aF and overlap +1075.6 aF, alpha -363.7 aF, beside a
    # width term of -988.8 aF
    assert abs(parts["area"] + parts["overlap"]) < 0.1 * abs(parts["width"])
    assert parts["width"] < 0.6 * predicted["delta_cgd_f"] < 0


def test_narrow_gate_capacitance_against_the_device(results, fit):
    """cdg + cgdol of the 0.42 um M2 finger of the sized quad (L = 9.55 um, at the tuned VDS, a point
    the fit did not use) against the fit; without the width term it is more than 2 % low."""
    _, _, simulated = results[("sized", "tt")]
    point = simulated["operating_point"]
    device = fit.device("tt", "nmos")
    sizes = read_sizes(ROOT / QUADS[0][2])
    assert sizes.m2.finger_um == 0.42 and sizes.m2.l_um == 9.55
    predicted = device.cgd_f(0.42, 9.55, simulated["vds_v"])
    assert predicted == pytest.approx(point["m2a_cdg"] + point["m2a_cgdol"], rel=0.01, abs=0)
    without = predicted * device["cox_f_per_m2"] / device.cox(0.42)
    assert abs(without / (point["m2a_cdg"] + point["m2a_cgdol"]) - 1) > 0.02


def test_predicted_phase_against_the_bench_at_one_point(results):
    """The simulated lead at 10 MHz against the bench's 1-degree frequency: the two agree when the
    phase is linear in frequency, as eqn 1 has it below 1 degree."""
    _, _, simulated = results[("sized", "tt")]
    from_lead = 10e6 * math.tan(math.radians(1)) / math.tan(math.radians(simulated["lead_deg"]))
    assert from_lead == pytest.approx(simulated["f1deg_hz"], rel=0.05)


def test_simulated_residual_against_the_operating_point(results):
    """The residual read from the phase at 10 MHz against cdg + cgdol of the devices, a second
    reading of the same figure; the two differ by the few aF that the AC run adds."""
    _, _, simulated = results[("sized", "tt")]
    point = simulated["operating_point"]
    sizes = read_sizes(ROOT / QUADS[0][2])
    by_devices = (sizes.m1.units * (point["m1a_cdg"] + point["m1a_cgdol"])
                  - sizes.m2.units * (point["m2a_cdg"] + point["m2a_cgdol"]))
    assert simulated["delta_cgd_f"] == pytest.approx(by_devices, rel=0.02, abs=0)
    assert simulated["delta_cgd_f"] < 0 < simulated["lead_deg"]


def test_balanced_quad_reads_the_end_of_the_sweep(tmp_path):
    """A quad whose phase stays under 1 degree up to 10 GHz prints the sweep's end, not a failed measure."""
    from trodequad.spice import deck_text, run

    title, body = (ROOT / "benches" / "quad.sp").read_text().split("\n", 1)
    figures = run(deck_text(title, body, "tt", 27.0, 1.2, include=ROOT / "tests" / "cases" / "quad_ideal_balanced.spice"),
                  tmp_path, "quad")
    assert figures["converged"] == 1
    assert figures["gm_us"] == pytest.approx(20.0, rel=1e-6)
    assert figures["f1deg_mhz"] == 10000


# the comparison itself

def row(share, figure="gm", sense=True):
    return {"quad": "q", "corner": "tt", "figure": figure, "share": share, "sense": sense}


def test_deviation_sign_and_size():
    assert deviation(13.0, 10.0) == pytest.approx(0.3)
    assert deviation(7.0, 10.0) == pytest.approx(-0.3)


@pytest.mark.parametrize("bad", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_deviation_of_unusable_values_fails(bad):
    with pytest.raises(PredictionError):
        deviation(*bad)


def test_worst_row_in_either_order():
    small, large = row(0.3, "gm"), row(1.03, "f1deg")
    assert worst_row([small, large])["figure"] == "f1deg"
    assert worst_row([large, small])["figure"] == "f1deg"


def test_wrong_sense_is_worse_than_any_share_in_either_order():
    wrong, large = row(0.1, "residual", sense=False), row(5.0, "noise")
    assert worst_row([wrong, large])["figure"] == "residual"
    assert worst_row([large, wrong])["figure"] == "residual"


def test_worst_row_of_nothing_or_nan_fails():
    with pytest.raises(PredictionError):
        worst_row([])
    with pytest.raises(PredictionError):
        worst_row([row(0.1), row(math.nan)])


# the residual's limit: 30 % or 100 aF, whichever is larger, and the right sense

@pytest.mark.parametrize("simulated", [-400e-18, 400e-18])
def test_residual_just_inside_and_just_past_30_percent(simulated):
    inside = judge("residual", simulated * 1.2999, simulated)
    past = judge("residual", simulated * 1.3001, simulated)
    assert inside[1] <= 1 < past[1]
    assert inside[2] and past[2]


@pytest.mark.parametrize("simulated", [-40e-18, 40e-18])
def test_residual_just_inside_and_just_past_the_floor(simulated):
    # 100 aF beside a residual of 40 aF, which 30 % alone would hold to 12 aF
    direction = 1 if simulated > 0 else -1
    assert judge("residual", simulated + direction * 99.9e-18, simulated)[1] <= 1
    assert judge("residual", simulated + direction * 100.1e-18, simulated)[1] > 1


@pytest.mark.parametrize("predicted, simulated", [(-20e-18, 30e-18), (30e-18, -20e-18)])
def test_residual_of_the_wrong_sense_misses_inside_the_floor(predicted, simulated):
    change, share, sense = judge("residual", predicted, simulated)
    assert share <= 1 and not sense


def test_floor_is_100_af():
    assert RESIDUAL_FLOOR_F == pytest.approx(100e-18, rel=1e-9, abs=0)


def test_limit_just_inside_and_just_past():
    assert abs(deviation(12.999, 10.0)) <= LIMIT
    assert abs(deviation(13.001, 10.0)) > LIMIT
    assert abs(deviation(6.999, 10.0)) > LIMIT


def test_prediction_outside_the_fit_fails(fit):
    sizes = read_sizes(ROOT / QUADS[0][2])
    with pytest.raises(FitError, match="outside the fitted range"):
        predict_quad(sizes, fit, "tt", 0.201, 27.0)


def test_bench_that_does_not_reach_20_us_fails(tmp_path):
    """The weak quad of the bench's own tests cannot reach 20 uS: the search stops at its bound."""
    with pytest.raises(SpiceError, match="did not reach 20 uS"):
        simulate_quad(ROOT / "tests" / "cases" / "tq_quad_weak.spice", CORNERS[0], tmp_path / "run")


def test_command_prints_every_comparison(tmp_path, capsys):
    from trodequad.cli import main

    assert main(["predict", "--corner", "tt", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    count = sum(len(figures) for _, _, _, figures in QUADS)
    assert f"{count} comparisons" in out
    assert out.count("| sized | tt |") == len(QUADS[0][3]) + 1
    assert "0 missed" in out


def test_wrong_sense_is_a_miss_not_a_match(monkeypatch, fit, tmp_path):
    """A predicted lag against a simulated lead of the same size must be far beyond 30 %."""
    import trodequad.predict as predict

    real = predict.predict_quad

    def flipped(*args, **kwargs):
        found = real(*args, **kwargs)
        return dict(found, sense="lag" if found["sense"] == "lead" else "lead")

    monkeypatch.setattr(predict, "predict_quad", flipped)
    rows, _, _ = compare("sized", QUADS[0][1], read_sizes(ROOT / QUADS[0][2]), fit, CORNERS[0], tmp_path)
    row = next(row for row in rows if row["figure"] == "f1deg")
    assert row["deviation"] < -1


# the prediction against signoff's own figures

def found_at(mhz):
    return {corner: {"f1deg_hz": value * 1e6} for corner, value in mhz.items()}


def values(mhz):
    return "row,where,value,unit,netlist\n" + "".join(f"quad_f1deg,{corner},{value},MHz,layout\n" for corner, value in mhz.items())


@pytest.mark.parametrize("factor, passed", [(1.2999, True), (1.3001, False), (0.7001, True), (0.6999, False)])
def test_against_signoff_just_inside_and_just_past_30_percent(factor, passed):
    from trodequad.predict import against_signoff

    rows = against_signoff(found_at({"tt": 70.0 * factor, "ss_hot": 71.0}), values({"tt": 70.0, "ss_hot": 71.0}))
    assert [row["passed"] for row in rows] == [passed, True]


@pytest.mark.parametrize("text, phrase", [
    ("", "no columns"),
    ("a,b\n1,2\n", "no columns"),
    (values({"tt": 70.0}) + "quad_f1deg,tt,71,MHz,layout\n", "given twice"),
    (values({"tt": "nan"}), "is nan"),
    (values({"tt": -70.0}), "is -70.0"),
    (values({"ss_hot": 70.0}), "no quad_f1deg of the layout at tt"),
])
def test_against_signoff_of_garbled_figures_fails(text, phrase):
    from trodequad.predict import against_signoff

    with pytest.raises(PredictionError, match=phrase):
        against_signoff(found_at({"tt": 70.0}), text)


def test_check_refuses_a_fit_of_another_common_mode_than_the_bench(tmp_path):
    from trodequad.fit import START_FIT
    from trodequad.predict import PredictionError, bench_vcm_v, prediction_check

    assert bench_vcm_v() == design_vcm_v() == 0.5
    with pytest.raises(PredictionError, match=r"the fit is taken at \|VGS\| = 0.6 V, but the quad bench runs at "
                                              r"vcm = 0.5 V"):
        prediction_check(read_fit(START_FIT), CORNERS, tmp_path)
