import re
import shutil

import pytest

from misses import check
from trodequad import ROOT
from trodequad.cell import _format
from trodequad.cell_predict import CELL_BENCHES, simulate_cell
from trodequad.corners import corners
from trodequad.sizing import evaluate
from trodequad.sizing.evaluate import ROWS, EvaluateError, Part, check_candidate, parameters
from trodequad.spice import cells_include

CELLS = ROOT / "cells"
CORNERS = {corner.name: corner for corner in corners()}
TT = CORNERS["tt"]
# the committed sizes and two neighbours, one with a wider quad and one with less booster tail and a higher vcm
THREE = ({}, {"w1_over_l1": 0.86, "cascode_finger_um": 1.2},
         {"booster_pair_l_um": 0.35, "booster_tail_finger_um": 0.45, "vcm_v": 0.62})
PARAMETER = re.compile(r"\{(\w+)\*1e-6\}")


def instance_lines(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith(("*", ".param"))]


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


def garbled_templates(tmp_path, monkeypatch, old, new):
    """A copy of templates/ with one line of the point check replaced, in use for the test."""
    folder = tmp_path / "templates"
    shutil.copytree(ROOT / "templates", folder)
    point = folder / "sizing" / "point.j2"
    text = point.read_text()
    assert old in text
    point.write_text(text.replace(old, new, 1))
    monkeypatch.setattr(evaluate, "TEMPLATES", folder)


@pytest.fixture(scope="module")
def sizes():
    return evaluate.read_sizes()


@pytest.fixture(scope="module")
def benches(tmp_path_factory, sizes):
    """gm, noise and supply benches at tt on the committed cell and on the parametric one at its defaults."""
    folder = tmp_path_factory.mktemp("benches")
    committed = cells_include(folder / "committed", [(CELLS / "tq_quad.spice").read_text(),
                                                     (CELLS / "tq_integrator.spice").read_text()])
    parametric = cells_include(folder / "parametric", evaluate.netlists(sizes))
    return (simulate_cell(committed, sizes, [TT], folder / "committed")["tt"],
            simulate_cell(parametric, sizes, [TT], folder / "parametric")["tt"])


@pytest.fixture(scope="module")
def batched_and_single(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    batched = evaluate.evaluate(THREE, [TT], workers=1, folder=folder)
    single = evaluate.evaluate(THREE, [TT], workers=4, batched=False, folder=folder)
    return batched, single


def test_parametric_netlists_at_their_defaults_are_the_committed_cells(sizes):
    quad, integrator = evaluate.netlists(sizes)
    values = evaluate.defaults(sizes)
    for text, committed in ((quad, "tq_quad"), (integrator, "tq_integrator")):
        filled = PARAMETER.sub(lambda match: _format(values[match.group(1)]) + "u", text)
        assert instance_lines(filled) == instance_lines((CELLS / f"{committed}.spice").read_text())


def test_committed_candidate_gives_the_committed_parameters(sizes):
    found = parameters({}, sizes)
    assert found.pop("vcm") == sizes.vcm_v
    assert found == evaluate.defaults(sizes)


def test_parametric_netlists_give_the_committed_figures(benches):
    committed, parametric = benches
    for bench in CELL_BENCHES:
        assert committed[bench].keys() == parametric[bench].keys()
        for name, value in committed[bench].items():
            assert parametric[bench][name] == pytest.approx(value, rel=1e-6), f"{bench}.{name}"


def test_evaluation_reads_the_bench_figures_at_the_committed_sizes(benches, batched_and_single):
    committed, _ = benches
    figures = batched_and_single[0][0].corners["tt"].figures
    for bench, part in (("gm", "gm_20"), ("noise", "noise_20")):
        for name, value in committed[bench].items():
            assert figures[f"{part}.{name}"] == pytest.approx(value, rel=1e-6), f"{part}.{name}"
    assert batched_and_single[0][0].status == "converged"
    assert batched_and_single[0][0].worst("gm_20.f1deg_mhz", "min") == figures["gm_20.f1deg_mhz"]


def test_batched_and_single_evaluations_agree(batched_and_single):
    batched, single = batched_and_single
    for one, other in zip(batched, single):
        assert one.status == other.status
        first, second = one.corners["tt"].figures, other.corners["tt"].figures
        assert first.keys() == second.keys()
        for name, value in first.items():
            assert second[name] == pytest.approx(value, rel=1e-6), name
        assert one.violations == pytest.approx(other.violations, rel=1e-6)
    # the neighbours moved the figures, so the sets of the batch did not repeat the first one
    assert batched[1].noise_nv != batched[0].noise_nv != batched[2].noise_nv


def test_narrow_quad_at_ss_hot_falls_short_of_40_us(tmp_path):
    # W1/L1 = 0.6 leaves M2 at the 0.3 um minimum finger, and its gm at the 250 mV bound is near 35 uS
    evaluation, = evaluate.evaluate([{"w1_over_l1": 0.6}], [CORNERS["ss_hot"]], workers=2, folder=tmp_path)
    figures = evaluation.corners["ss_hot"].figures
    assert evaluation.status == "at_bound"
    assert figures["point_40.vtune_mv"] == pytest.approx(250)
    assert figures["point_40.gm_us"] < 40
    assert evaluation.violations["gm_tune_high"] == pytest.approx(40 - figures["point_40.gm_us"])
    assert evaluation.violations["gm_tune_high"] > 1
    assert not evaluation.feasible


@pytest.mark.parametrize("candidate, message", [
    ({"n": 4.5}, "n = 4.5 is outside 2 to 4"),
    ({"l1_um": 0.4}, "l1_um = 0.4 um is outside"),
    ({"booster_compensation_um": 31}, "outside 5 to 30"),
    ({"w1_over_l1": 0.825}, "off its step of 0.01"),
    ({"cascode_l_um": 0.135}, "off its step"),
    ({"n": True}, "not a finite number"),
    ({"vcm_v": float("nan")}, "not a finite number"),
    ({"width": 1.0}, "unknown design variable 'width'"),
])
def test_candidate_outside_the_table_is_refused(candidate, message):
    with pytest.raises(EvaluateError, match=re.escape(message)) as error:
        check_candidate(candidate)
    one_line(error)


def test_length_beyond_the_model_is_a_violation_without_a_run(tmp_path):
    # n = 4 and L1 = 3 um put L2 at 12 um
    evaluation, = evaluate.evaluate([{"n": 4.0, "l1_um": 3.0, "w1_over_l1": 1.0}], [TT], folder=tmp_path)
    assert evaluation.parameters["quad_m2_l"] == 12
    assert evaluation.status == "failed"
    assert evaluation.violations["sizes"] == pytest.approx(2.0)
    assert all(value > 0 for value in evaluation.constraints)
    assert not list(tmp_path.iterdir())


def test_garbled_template_stops_with_one_line(tmp_path, monkeypatch):
    garbled_templates(tmp_path, monkeypatch, "{%- macro point(side, gm) -%}", "{%- macro point(side, -%}")
    with pytest.raises(EvaluateError, match=r"templates/sizing/point\.j2:\d+: ") as error:
        evaluate.evaluate([{}], [TT], folder=tmp_path / "runs")
    one_line(error)


def test_unknown_kit_stops_with_one_line(tmp_path):
    with pytest.raises(EvaluateError, match="kit 'nokit' is not supported") as error:
        evaluate.evaluate([{}], [TT], kit="nokit", folder=tmp_path)
    one_line(error)


def test_ngspice_exit_stops_with_one_line(tmp_path, monkeypatch):
    garbled_templates(tmp_path, monkeypatch, "{%- macro point(side, gm) -%}\n", "{%- macro point(side, gm) -%}\nquit 3\n")
    with pytest.raises(EvaluateError, match="ngspice exited with 3") as error:
        evaluate.evaluate([{}], [TT], workers=2, folder=tmp_path / "runs")
    one_line(error)


def test_unreadable_figure_stops_with_one_line(tmp_path, monkeypatch):
    garbled_templates(tmp_path, monkeypatch, "{%- macro point(side, gm) -%}\n",
                      "{%- macro point(side, gm) -%}\necho follow_percent = abc\n")
    with pytest.raises(EvaluateError, match="cannot read 'abc'") as error:
        evaluate.evaluate([{}], [TT], workers=2, folder=tmp_path / "runs")
    one_line(error)


# the log reader on short logs; ngspice goes on after an analysis fails, and the set is then marked failed

CIRCUIT = evaluate.Circuit("held", "title", "", "", (Part("gm_20", "held", "gm", 20.0),), (("gm_us", "converged"),))
GOOD = "Circuit: title\nbatch_set = 0\nsizing_part = 0\ngm_us = 2.000190e+01\nconverged = 1.000000e+00\n"


def test_failed_analysis_marks_its_set_failed():
    log = GOOD + ("batch_set = 1\nNote: Starting dynamic gmin stepping\nWarning: source stepping failed\n"
                  "Error: Transient op failed, timestep too small\nac simulation(s) aborted\n"
                  "Error: no such vector i(voutp)\nsizing_part = 0\nconverged = 0\n")
    (good, none), (figures, failures) = evaluate.read_sets(log, "deck", 2, CIRCUIT)
    assert good == {"gm_20.gm_us": 20.0019, "gm_20.converged": 1.0} and not none
    assert figures == {"gm_20.converged": 0.0}
    assert "ac simulation(s) aborted" in failures

    limits = evaluate.limits()
    result = evaluate._corner_result(dict(figures, sizes_um=0.0), failures, limits, evaluate.search_bounds_mv())
    assert result.status == "failed"
    assert result.violations["gm_target"] == 20
    assert all(result.violations[row.name] > 0 for row in ROWS if row.name != "sizes")


@pytest.mark.parametrize("log, message", [
    (GOOD + "batch_set = 1\nsizing_part = 0\nError: no such vector gm\ngm_us = 20\nconverged = 1\n",
     "set 1: Error: no such vector gm"),
    (GOOD + "batch_set = 1\nsizing_part = 0\ngm_us = 20\n", "set 1 printed no gm_20.converged"),
    (GOOD + "batch_set = 1\nsizing_part = 0\ngm_us = 20\ngm_us = 21\nconverged = 1\n", "gm_us is printed more"),
    (GOOD, "1 of 2 parameter sets ran"),
    ("Error: unknown model sg13_lv_nmos\n" + GOOD, "unknown model"),
])
def test_log_faults_stop_with_one_line(log, message):
    with pytest.raises(EvaluateError, match=re.escape(message)) as error:
        evaluate.read_sets(log, "deck", 2, CIRCUIT)
    one_line(error)


def test_speed_of_batched_and_single_runs(tmp_path):
    candidates = [{"w1_over_l1": round(0.78 + 0.01 * index, 2)} for index in range(8)]
    speed = evaluate.measure_speed(candidates, TT, workers=4, folder=tmp_path)
    assert speed.candidates == 8
    assert speed.batched_per_s > 0 and speed.single_per_s > 0
    for one, other in zip(speed.batched, speed.single):
        assert one.corners["tt"].figures == other.corners["tt"].figures
    # batching should evaluate at least 5 times as many candidates a second
    check("sizing_batch_speedup", speed.ratio >= 5,
          f"batched {speed.batched_per_s:.3f} against single {speed.single_per_s:.3f} candidates/s at tt on 4 workers, "
          f"{speed.ratio:.2f} times")


def test_quad_f1deg_is_the_lower_of_both_flag_settings():
    from types import SimpleNamespace

    from trodequad.fit import read_fit
    from trodequad.predict import predict_quad

    sizes = evaluate.read_sizes()
    found = parameters(evaluate.committed_candidate(), sizes)
    fit = read_fit(vcm_v=sizes.vcm_v)
    tt = next(corner for corner in corners() if corner.name == "tt")
    figure = evaluate.quad_f1deg_mhz(found, sizes, evaluate.read_fits(), tt, 0.0664, sizes.vcm_v)

    side = SimpleNamespace(m1=sizes.quad.m1, m2=sizes.quad.m2)
    schematic = predict_quad(side, fit, "tt", 0.0664, tt.temp)["f1deg_hz"] / 1e6
    extracted = predict_quad(side, fit, "tt", 0.0664, tt.temp, post_layout=True)["f1deg_hz"] / 1e6
    # the post-layout flag takes Cgd off the wider M1, so the extracted quad departs first
    assert extracted < schematic
    assert figure == pytest.approx(extracted, rel=1e-9)
    assert 20 < figure < schematic


# the quad's row between the fitted common modes

@pytest.mark.parametrize("vcm, expected", [
    (0.5, (0.5, 0.6, 0.0)), (0.6, (0.5, 0.6, 1.0)), (0.53, (0.5, 0.6, 0.3)), (0.67, (0.6, 0.7, 0.7)), (0.7, (0.6, 0.7, 1.0)),
])
def test_bracket_of_a_common_mode(vcm, expected):
    low, high, weight = evaluate.bracket({0.7: None, 0.5: None, 0.6: None}, vcm)
    assert (low, high) == expected[:2]
    assert weight == pytest.approx(expected[2], abs=1e-9)


@pytest.mark.parametrize("vcm", [0.49, 0.71, float("nan")])
def test_common_mode_outside_the_fits_stops(vcm):
    with pytest.raises(EvaluateError, match="outside the fitted common modes 0.5, 0.6, 0.7 V"):
        evaluate.bracket({0.5: None, 0.6: None, 0.7: None}, vcm)


def test_quad_f1deg_between_two_fits_interpolates_gm_and_residual():
    import math
    from types import SimpleNamespace

    from trodequad.predict import predict_quad

    sizes = evaluate.read_sizes()
    found = parameters(evaluate.committed_candidate(), sizes)
    fits = evaluate.read_fits()
    tt = next(corner for corner in corners() if corner.name == "tt")
    side = SimpleNamespace(m1=sizes.quad.m1, m2=sizes.quad.m2)
    ends = [predict_quad(side, fits[vcm], "tt", 0.07, tt.temp, post_layout=True) for vcm in (0.5, 0.6)]
    # 30 % of the way from 0.5 to 0.6 V
    gm = 0.7 * ends[0]["gm_s"] + 0.3 * ends[1]["gm_s"]
    delta = 0.7 * ends[0]["delta_cgd_f"] + 0.3 * ends[1]["delta_cgd_f"]
    by_hand = gm * math.tan(math.radians(1)) / (2 * math.pi * abs(delta)) / 1e6
    assert evaluate.quad_f1deg_mhz(found, sizes, fits, tt, 0.07, 0.53) == pytest.approx(by_hand, rel=1e-9)
    # at a fitted common mode it is that fit's own prediction
    at_fit = evaluate.quad_f1deg_mhz(found, sizes, fits, tt, 0.07, 0.5)
    assert at_fit == pytest.approx(ends[0]["f1deg_hz"] / 1e6, rel=1e-9)


# the tuning ends at the tune bench's grid points

def test_tuning_ends_are_read_at_the_tune_benchs_grid_points(batched_and_single, tmp_path):
    """The grid points that the flow tests against the same points of the tune bench at tt: the vtune is one of
    the bench's, and its gm and its verdict are the bench's."""
    from trodequad.spice import deck_text, run_log

    figures = batched_and_single[0][0].corners["tt"].figures
    title, body = (ROOT / "benches" / "tune.sp").read_text().split("\n", 1)
    include = cells_include(tmp_path, [(CELLS / "tq_quad.spice").read_text(), (CELLS / "tq_integrator.spice").read_text()])
    log = run_log(deck_text(title, body, "tt", 27.0, 1.2, include=include), tmp_path / "tune", "tune")
    points = {round(float(vtune) * 1e3, 3): (float(gm), int(float(held)) * int(float(following)))
              for vtune, gm, held, following in re.findall(
                  r"point: vtune (\S+) V, gm (\S+) uS, held (\S+), following (\S+)", log)}
    assert len(points) == 25
    for part, side in (("point_10", -1), ("point_40", 1)):
        grid = round(figures[f"{part}.grid_vtune_mv"], 3)
        assert grid in points, f"{part}: {grid} mV is not a point of the tune bench"
        # at or below the 10 uS vtune, at or above the 40 uS one, and the next grid point is past it
        assert side * (grid - figures[f"{part}.vtune_mv"]) >= -1e-6
        gm, works = points[grid]
        assert figures[f"{part}.grid_gm_us"] == pytest.approx(gm, rel=1e-4)
        flow_works = figures[f"{part}.drain_error_mv"] <= 2 and figures[f"{part}.follow_percent"] <= 1
        assert flow_works == bool(works)
    others = sorted(point for point in points if point < figures["point_10.vtune_mv"])
    assert others[-1] == pytest.approx(figures["point_10.grid_vtune_mv"], abs=1e-3)


def test_grid_rows_take_the_flows_margin_past_the_specification():
    row_limits = evaluate.limits()
    assert row_limits["grid_gm_low"] == pytest.approx(10 * 0.98, rel=1e-12)
    assert row_limits["grid_gm_high"] == pytest.approx(40 * 1.02, rel=1e-12)
    rows = {row.name: row for row in ROWS}
    short = evaluate._shortfall
    assert short(rows["grid_gm_low"], 9.8, {"point_10.grid_gm_us": 9.81}) == pytest.approx(0.01, rel=1e-9)
    assert short(rows["grid_gm_low"], 9.8, {"point_10.grid_gm_us": 9.79}) <= 0
    assert short(rows["grid_gm_high"], 40.8, {"point_40.grid_gm_us": 40.79}) == pytest.approx(0.01, rel=1e-9)
    assert short(rows["grid_gm_high"], 40.8, {"point_40.grid_gm_us": 40.81}) <= 0
    # a grid point that was never read falls short by its limit
    assert short(rows["grid_gm_low"], 9.8, {}) == pytest.approx(9.8)
