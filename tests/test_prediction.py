"""The prediction check of the specification's step 3: Gm, the 1-degree frequency and the input
noise at 1 MHz from the fit and the equations against ngspice, for the sized quad and the
off-optimum quad at every corner of the limits file, under the quad bench conditions."""
import math

import pytest

from misses import check
from trodequad.calibrate import read_fit
from trodequad.corners import corners
from trodequad.predict import (
    FIGURES, LIMIT, QUADS, PredictionError, compare, deviation, predict_quad, simulate_quad, worst_row,
)
from trodequad.sizes import read_sizes
from trodequad.spice import ROOT, SpiceError

CORNERS = corners()


@pytest.fixture(scope="module")
def fit():
    return read_fit()


@pytest.fixture(scope="module")
def results(fit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("prediction")
    found = {}
    for name, cell, sizes_path in QUADS:
        sizes = read_sizes(ROOT / sizes_path)
        for corner in CORNERS:
            found[(name, corner.name)] = compare(name, cell, sizes, fit, corner, folder / name / corner.name)
    return found


@pytest.mark.parametrize("figure", [figure for figure, *_ in FIGURES])
@pytest.mark.parametrize("corner", [corner.name for corner in CORNERS])
@pytest.mark.parametrize("quad", [name for name, *_ in QUADS])
def test_prediction_within_30_percent(results, quad, corner, figure):
    rows, _, _ = results[(quad, corner)]
    row = next(row for row in rows if row["figure"] == figure)
    check(
        f"prediction_{quad}_{corner}_{figure}", abs(row["deviation"]) <= LIMIT,
        f"{quad} at {corner}: predicted {figure} {row['predicted']:.4g} {row['unit']}, "
        f"simulated {row['simulated']:.4g}, {row['deviation'] * 100:+.1f} %",
    )


@pytest.mark.parametrize("quad", [name for name, *_ in QUADS])
def test_predicted_tuning_voltage_meets_the_bench(results, fit, quad):
    """The start point's VDS for 20 uS, from the fit, against the VDS that the bench's search found."""
    from trodequad.sizing.start import Start, vds_for

    sizes = read_sizes(ROOT / dict((name, path) for name, _, path in QUADS)[quad])
    start = Start(sizes.n, sizes.m1.l_um, sizes.m2.l_um, sizes.m1.units, sizes.m1.finger_um, sizes.m2.finger_um, {})
    for corner in CORNERS:
        simulated = results[(quad, corner.name)][2]["vds_v"]
        assert vds_for(fit, corner.name, start, 20e-6) == pytest.approx(simulated, rel=0.05), corner.name


def test_residual_parts_sum_and_the_narrow_gate_sets_the_sign(results):
    """At the started point the area and the overlap nearly cancel; without the fringe of the narrower
    gate the predicted residual is a lag while the simulation shows a lead."""
    _, predicted, simulated = results[("sized", "tt")]
    parts = predicted["parts_f"]
    assert sum(parts.values()) == pytest.approx(predicted["delta_cgd_f"], rel=1e-9, abs=0)
    assert simulated["lead_deg"] > 0 and predicted["sense"] == "lead"
    assert parts["area"] + parts["alpha"] + parts["overlap"] > 0 > predicted["delta_cgd_f"]


def test_narrow_gate_capacitance_against_the_device(results, fit):
    """cdg + cgdol of the 0.3 um M2 finger of the off-optimum quad (L = 6 um, at the tuned VDS, a
    point the fit did not use) against the fit; without the width term it is more than 2 % low."""
    _, _, simulated = results[("off_optimum", "tt")]
    point = simulated["operating_point"]
    device = fit.device("tt", "nmos")
    sizes = read_sizes(ROOT / QUADS[1][2])
    assert sizes.m2.finger_um == 0.3 and sizes.m2.l_um == 6.0
    predicted = device.cgd_f(0.3, 6.0, simulated["vds_v"])
    assert predicted == pytest.approx(point["m2a_cdg"] + point["m2a_cgdol"], rel=0.01, abs=0)
    without = predicted * device["cox_f_per_m2"] / device.cox(0.3)
    assert abs(without / (point["m2a_cdg"] + point["m2a_cgdol"]) - 1) > 0.02


def test_predicted_phase_against_the_bench_at_one_point(results):
    """The simulated lead at 10 MHz against the bench's 1-degree frequency: the two agree when the
    phase is linear in frequency, as eqn 1 has it below 1 degree."""
    _, _, simulated = results[("sized", "tt")]
    from_lead = 10e6 * math.tan(math.radians(1)) / math.tan(math.radians(simulated["lead_deg"]))
    assert from_lead == pytest.approx(simulated["f1deg_hz"], rel=0.05)


# the comparison itself

def row(deviation_value, figure="gm"):
    return {"quad": "q", "corner": "tt", "figure": figure, "deviation": deviation_value}


def test_deviation_sign_and_size():
    assert deviation(13.0, 10.0) == pytest.approx(0.3)
    assert deviation(7.0, 10.0) == pytest.approx(-0.3)


@pytest.mark.parametrize("bad", [(math.nan, 1.0), (1.0, math.inf), (1.0, 0.0)])
def test_deviation_of_unusable_values_fails(bad):
    with pytest.raises(PredictionError):
        deviation(*bad)


def test_worst_row_in_either_order():
    small, large = row(0.1, "gm"), row(-0.31, "f1deg")
    assert worst_row([small, large])["figure"] == "f1deg"
    assert worst_row([large, small])["figure"] == "f1deg"


def test_worst_row_of_nothing_or_nan_fails():
    with pytest.raises(PredictionError):
        worst_row([])
    with pytest.raises(PredictionError):
        worst_row([row(0.1), row(math.nan)])


def test_limit_just_inside_and_just_past():
    assert abs(deviation(12.999, 10.0)) <= LIMIT
    assert abs(deviation(13.001, 10.0)) > LIMIT
    assert abs(deviation(6.999, 10.0)) > LIMIT


def test_prediction_outside_the_fit_fails(fit):
    sizes = read_sizes(ROOT / QUADS[0][2])
    from trodequad.calibrate import CalibrationError

    with pytest.raises(CalibrationError, match="outside the fitted range"):
        predict_quad(sizes, fit, "tt", 0.251, 27.0)


def test_bench_that_does_not_reach_20_us_fails(tmp_path):
    """The weak quad of the bench's own tests cannot reach 20 uS: the search stops at its bound."""
    with pytest.raises(SpiceError, match="did not reach 20 uS"):
        simulate_quad(ROOT / "tests" / "cases" / "tq_quad_weak.spice", CORNERS[0], tmp_path / "run")


def test_command_prints_every_comparison(tmp_path, capsys):
    from trodequad.cli import main

    assert main(["predict", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert f"{len(QUADS) * len(CORNERS) * len(FIGURES)} comparisons" in out
    assert out.count("| sized |") == len(CORNERS) * (len(FIGURES) + 1)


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
