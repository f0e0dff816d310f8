import math
import re
import struct

import pytest

from test_evaluate import garbled_templates
from trodequad.cli import main
from trodequad.corners import corners
from trodequad.integrator import read_integrator
from trodequad.sizing import evaluate, search
from trodequad.sizing.evaluate import (
    ROWS, VARIABLES, CornerResult, EvaluateError, Evaluation, combine, committed_candidate, limits, parameters,
)
from trodequad.sizing.plot import front_plot
from trodequad.sizing.write import candidate_text

CORNERS = {corner.name: corner for corner in corners()}
TT, SS_HOT = CORNERS["tt"], CORNERS["ss_hot"]
LIMITS = limits()
BY_ROW = {row.name: row for row in ROWS}
# n = 2 and W1/L1 = 0.47 fall short of 20 uS by less than 1 uS at the 250 mV bound at ss and 85 C
NARROW = {"n": 2.0, "w1_over_l1": 0.47}


def one_line(text):
    assert text.strip() and "\n" not in text.strip(), text
    return text


def quiet(line):
    pass


# rows just past their limits

def met_and_missed(row, limit):
    """Figures of a row on its limit, just inside it and just past it, with the shortfall expected of each."""
    step = 1e-3 * (abs(limit) or 1.0)
    if row.sense == "min":
        return [(limit, 0.0), (limit + step, 0.0), (limit - step, step)]
    return [(limit, 0.0), (limit - step, 0.0), (limit + step, step)]


@pytest.mark.parametrize("row", [row for row in ROWS if row.sense != "target" and row.name != "sizes"],
                         ids=lambda row: row.name)
def test_row_is_met_on_its_limit_and_missed_just_past_it(row):
    for value, shortfall in met_and_missed(row, LIMITS[row.name]):
        found = evaluate._shortfall(row, LIMITS[row.name], {row.figure: value})
        assert found == pytest.approx(shortfall, abs=1e-12), f"{row.name} at {value}"


@pytest.mark.parametrize("row", [row for row in ROWS if row.sense == "target"], ids=lambda row: row.name)
def test_search_row_is_met_when_converged_and_falls_short_by_its_miss(row):
    target = LIMITS[row.name]
    part = row.figure.split(".")[0]
    converged = {row.figure: target * 1.0009, f"{part}.converged": 1.0}
    assert evaluate._shortfall(row, target, converged) == 0
    for reached in (target - 0.376, target + 2.5):
        stopped = {row.figure: reached, f"{part}.converged": 0.0}
        assert evaluate._shortfall(row, target, stopped) == pytest.approx(abs(reached - target))
    # stopped unconverged inside the tolerance still misses, by the tolerance
    assert evaluate._shortfall(row, target, {row.figure: target, f"{part}.converged": 0.0}) == pytest.approx(
        1e-3 * target)


def test_size_row_is_the_excess_over_the_model():
    row = BY_ROW["sizes"]
    assert evaluate._shortfall(row, 0.0, {"sizes_um": 0.0}) == 0
    assert evaluate._shortfall(row, 0.0, {"sizes_um": 0.01}) == pytest.approx(0.01)


def test_figure_never_measured_falls_short_by_its_limit():
    for row in ROWS:
        if row.name != "sizes":
            assert evaluate._shortfall(row, LIMITS[row.name], {}) == (abs(LIMITS[row.name]) or 1.0)
            assert evaluate._shortfall(row, LIMITS[row.name], {row.figure: math.nan}) > 0


# the worst corner

def corner(figures, status="converged"):
    violations = {row.name: evaluate._shortfall(row, LIMITS[row.name], figures) for row in ROWS}
    return CornerResult(status, dict(figures), violations, [])


LOW_NOISE = {"noise_20.vn_1mhz_nv": 180.0, "gm_20.f1deg_mhz": 4.5, "supply_40.idd_ua": 103.0,
             "integrator_10.dc_gain": 90.0}
HIGH_NOISE = {"noise_20.vn_1mhz_nv": 260.0, "gm_20.f1deg_mhz": 1.5, "supply_40.idd_ua": 97.0,
              "integrator_10.dc_gain": 700.0}


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_is_picked_in_either_order(order):
    figures = {"tt": (LOW_NOISE, "converged"), "ss_hot": (HIGH_NOISE, "at_bound")}
    results = {name: corner(*figures[name]) for name in order}
    evaluation = combine({}, {}, results)
    assert evaluation.status == "at_bound"
    assert evaluation.noise_nv == 260.0
    assert evaluation.worst("gm_20.f1deg_mhz", "min") == 1.5
    assert evaluation.worst("supply_40.idd_ua", "max") == 103.0
    assert evaluation.violations["noise"] == pytest.approx(10.0)
    assert evaluation.violations["f1deg"] == pytest.approx(0.5)
    assert evaluation.violations["idd"] == pytest.approx(3.0)
    assert evaluation.violations["dc_gain"] == pytest.approx(10.0)
    trial = search.Trial(0, 0, {}, evaluation)
    assert trial.objectives == (260.0, -1.5, 103.0)
    assert not evaluation.feasible


def test_failed_candidate_has_large_finite_objectives_and_its_shortfalls():
    results = {"tt": corner({"gm_20.gm_us": 12.0, "gm_20.converged": 0.0}, "failed")}
    trial = search.Trial(0, 0, {}, combine({}, {}, results, looped=False))
    assert trial.objectives == (search.FAILED_NOISE_NV, -search.FAILED_F1DEG_MHZ, search.FAILED_IDD_UA)
    assert all(math.isfinite(value) for value in trial.objectives)
    assert all(trial.evaluation.violations[row.name] > 0 for row in ROWS if row.name != "sizes")
    assert trial.evaluation.violations["gm_target"] == pytest.approx(8.0)
    scaled = search.scaled_constraints(trial.evaluation, LIMITS)
    assert scaled[[row.name for row in ROWS].index("gm_target")] == pytest.approx(0.4)


def test_front_keeps_the_points_no_other_betters():
    points = [(200, -4, 100), (180, -3, 99), (200, -4, 101), (210, -5, 98), (200, -4, 100), (220, -2, 105)]
    assert search.pareto(points) == [0, 1, 3]


# the sizes file of a candidate

def comment_free(text):
    return [line for line in text.splitlines() if not line.startswith("#")]


def test_committed_candidate_writes_the_committed_sizes():
    text = candidate_text(committed_candidate(), ["written by a test"])
    assert text.startswith("# written by a test\n")
    assert comment_free(text) == comment_free(evaluate.SIZES.read_text())


def test_moved_candidate_reads_back_with_its_netlist(tmp_path):
    moved = {"n": 2.5, "l1_um": 2.0, "w1_over_l1": 1.3, "l2_ratio": 1.1, "vcm_v": 0.53, "cascode_finger_um": 3.33,
             "booster_tail_finger_um": 0.37, "booster_compensation_um": 9.5, "load_l_um": 6.4}
    path = tmp_path / "moved.sizes.toml"
    path.write_text(candidate_text(moved, ["moved"]))
    written = read_integrator(path)
    assert written.quad.l2_ratio == 1.1 and written.vcm_v == 0.53
    assert parameters(committed_candidate(written), written) == parameters(moved)


# short searches with a made-up evaluation

def made_up(candidates, corners, workers, sizes=None, kit=None, folder=None):
    found = []
    for candidate in candidates:
        noise = 150 + 40 * abs(candidate["vcm_v"] - 0.55) * 10 + 10 * candidate["n"]
        figures = {"noise_20.vn_1mhz_nv": noise, "gm_20.f1deg_mhz": 2 + candidate["l2_ratio"],
                   "supply_40.idd_ua": 80 + 20 * candidate["booster_tail_finger_um"]}
        violations = {row.name: 0.0 for row in ROWS}
        violations["idd"] = max(figures["supply_40.idd_ua"] - 95, 0.0)
        result = CornerResult("converged", figures, violations, [])
        found.append(Evaluation(candidate, {}, "converged", noise, violations, {"tt": result}, True))
    return found


def sampled(run):
    return [trial.candidate for trial in run.trials]


def test_fixed_seeds_give_the_same_trials(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "evaluate", made_up)
    options = dict(folder=tmp_path / "scratch", progress=quiet)
    first = search.run_optuna(12, 3, 2, 4, [TT], tmp_path / "one", **options)
    again = search.run_optuna(12, 3, 2, 4, [TT], tmp_path / "two", **options)
    other = search.run_optuna(12, 4, 2, 4, [TT], tmp_path / "three", **options)
    assert sampled(first) == sampled(again)
    assert sampled(first)[0] == committed_candidate()
    assert sampled(first)[1:] != sampled(other)[1:]
    for trial in first.trials:
        for variable in VARIABLES:
            value = trial.candidate[variable.name]
            assert variable.low <= value <= variable.high
            assert abs(value / variable.step - round(value / variable.step)) < 1e-6

    fronts = [search.run_nsga2(4, 3, seed, 2, [TT], tmp_path / f"nsga2-{seed}-{index}", **options)
              for index, seed in enumerate((5, 5, 6))]
    assert sampled(fronts[0]) == sampled(fronts[1]) != sampled(fronts[2])
    assert len({trial.round for trial in fronts[0].trials}) == 3


def test_report_names_the_run_and_the_plot_is_small(tmp_path, monkeypatch):
    monkeypatch.setattr(search, "evaluate", made_up)
    run = search.run_nsga2(8, 3, 1, 2, [TT], tmp_path / "runs", folder=tmp_path / "scratch", progress=quiet,
                           command="python -m trodequad size --nsga2 --population 8 --generations 3 --seed 1")
    assert run.folder == tmp_path / "runs" / "nsga2-1-8x3-tt"
    report = (run.folder / "report.md").read_text()
    assert "`python -m trodequad size --nsga2 --population 8 --generations 3 --seed 1`" in report
    assert f"Trial {run.best.number} is the feasible point of least noise" in report
    assert "## Front" in report and len(run.front) >= 1
    lines = (run.folder / "trials.csv").read_text().splitlines()
    assert len(lines) == 1 + len(run.trials)

    out, count = front_plot(run.folder, tmp_path / "front.png")
    assert count == len(run.front)
    data = out.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", data[16:24]) == (640, 480)
    assert len(data) < 100_000


# short searches in ngspice

def test_narrow_quad_is_infeasible_by_its_shortfall_and_the_search_goes_on(tmp_path):
    run = search.run_optuna(2, 1, 4, 2, [SS_HOT], tmp_path / "runs", enqueue=[NARROW], folder=tmp_path / "scratch",
                            progress=quiet)
    start, narrow = run.trials
    assert narrow.candidate == committed_candidate() | NARROW
    assert narrow.status == "at_bound" and not narrow.feasible
    figures = narrow.evaluation.corners["ss_hot"].figures
    assert figures["gm_20.vtune_mv"] == pytest.approx(250)
    assert narrow.evaluation.violations["gm_target"] == pytest.approx(20 - figures["gm_20.gm_us"])
    assert 0.1 < narrow.evaluation.violations["gm_target"] < 1
    assert narrow.evaluation.violations["gm_tune_high"] > 10
    assert math.isfinite(narrow.objectives[0])

    # the committed cell meets every row at ss_hot alone, and leaves the latch in the loop bench
    assert start.feasible and start.evaluation.looped and run.best is start
    assert start.evaluation.corners["ss_hot"].figures["loop_20.out_of_latch"] == 1
    out = search.write_best(run, tmp_path / "sized.sizes.toml")
    text = out.read_text()
    assert re.match(r"# written by trodequad\.sizing\.search on \d{4}-\d\d-\d\d; regenerate it", text)
    assert "# run optuna-1-2-ss_hot, trial 0: " in text
    assert comment_free(text) == comment_free(evaluate.SIZES.read_text())
    assert (tmp_path / "runs" / "optuna-1-2-ss_hot" / "report.md").is_file()


def test_short_optuna_run_without_a_feasible_point_exits_with_its_worst_row(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(search, "SCRATCH", tmp_path / "scratch")
    out = tmp_path / "sized.sizes.toml"
    # the one trial is the start point, which misses idd at 40 uS at tt
    argv = ["size", "--optuna", "--trials", "1", "--corner", "tt", "--workers", "4", "--out", str(out),
            "--runs", str(tmp_path / "runs")]
    assert main(argv) == 1
    printed, err = capsys.readouterr()
    assert printed == ""
    progress, stop = err.splitlines()
    assert progress.startswith("optuna 1/1 trials, none feasible yet, ")
    assert re.fullmatch(r"trodequad: no feasible point in 1 trial \(report .*report\.md\); the nearest, trial 0, "
                        r"misses idd by [\d.]+ uA against its max of 100 uA", stop), stop
    assert not out.exists()
    report = (tmp_path / "runs" / "optuna-1-1-tt" / "report.md").read_text()
    assert "`python -m trodequad size --optuna --trials 1 --batch 16 --seed 1 --corner tt`" in report


def test_short_nsga2_run_at_one_corner(tmp_path):
    run = search.run_nsga2(4, 1, 1, 4, [TT], tmp_path / "runs", folder=tmp_path / "scratch", progress=quiet)
    assert len(run.trials) == 4
    assert run.trials[0].candidate == committed_candidate()
    assert all(trial.status in evaluate.STATUSES for trial in run.trials)
    assert (run.folder / "trials.csv").is_file()
    assert not list((tmp_path / "scratch").glob("*/round-*"))


# tool errors stop the search

def test_garbled_template_stops_the_search_with_one_line(tmp_path, monkeypatch, capsys):
    garbled_templates(tmp_path, monkeypatch, "{%- macro point(side, gm) -%}", "{%- macro point(side, -%}")
    monkeypatch.setattr(search, "SCRATCH", tmp_path / "scratch")
    argv = ["size", "--optuna", "--trials", "2", "--corner", "tt", "--runs", str(tmp_path / "runs"),
            "--out", str(tmp_path / "sized.sizes.toml")]
    assert main(argv) == 1
    _, err = capsys.readouterr()
    assert re.fullmatch(r"trodequad: templates/sizing/point\.j2:\d+: .+\n", err), err
    assert not (tmp_path / "runs").exists()


def test_missing_kit_stops_the_search_with_one_line(tmp_path):
    with pytest.raises(EvaluateError, match="kit 'nokit' is not supported") as error:
        search.run_optuna(2, 1, 2, 2, [TT], tmp_path / "runs", folder=tmp_path / "scratch", kit="nokit",
                          progress=quiet)
    one_line(str(error.value))
    assert not (tmp_path / "runs").exists()


def test_ngspice_crash_stops_the_search_with_one_line(tmp_path, monkeypatch):
    garbled_templates(tmp_path, monkeypatch, "{%- macro point(side, gm) -%}\n", "{%- macro point(side, gm) -%}\nquit 3\n")
    with pytest.raises(EvaluateError, match="ngspice exited with 3") as error:
        search.run_nsga2(4, 2, 1, 4, [TT], tmp_path / "runs", folder=tmp_path / "scratch", progress=quiet)
    one_line(str(error.value))
    assert not (tmp_path / "runs").exists()
    # the decks of the round that stopped stay for reading
    assert list((tmp_path / "scratch").glob("*/round-0000/*/*.sp"))


# counts and corners on the command line

@pytest.mark.parametrize("options, phrase", [
    (["--optuna", "--trials", "0"], "--trials 0 must be at least 1"),
    (["--optuna", "--trials", "-3"], "--trials -3 must be at least 1"),
    (["--optuna", "--batch", "0"], "--batch 0 must be at least 1"),
    (["--optuna", "--workers", "0"], "--workers 0 must be at least 1"),
    (["--optuna", "--seed", "-1"], "--seed -1 must be at least 0"),
    (["--nsga2", "--population", "3"], "--population 3 must be at least 4"),
    (["--nsga2", "--generations", "0"], "--generations 0 must be at least 1"),
    (["--optuna", "--corner", "tt", "hot"], "corner 'hot' is not in the limits file (tt, ss_hot, ff_cold)"),
    (["--optuna", "--population", "8"], "--population belongs to --nsga2"),
    (["--nsga2", "--trials", "8"], "--trials belongs to --optuna"),
    (["--start", "--trials", "8"], "--trials belongs to --optuna or --nsga2, not to --start"),
    (["--optuna", "--n", "2"], "--n belongs to --start"),
    (["--optuna", "--start"], "not allowed with argument"),
    ([], "one of the arguments --start --optuna --rescore --nsga2 is required"),
])
def test_bad_search_options_are_refused_in_one_line(tmp_path, capsys, options, phrase):
    assert main(["size", *options, "--runs", str(tmp_path / "runs")]) == 1
    out, err = capsys.readouterr()
    assert phrase in one_line(err)
    assert out == ""
    assert not (tmp_path / "runs").exists()


# a run's trials evaluated again

def trials_file(folder, rows):
    """A trials.csv of (number, feasible, noise) rows, every candidate the committed one."""
    names = ["number", "feasible", "noise_nv"] + [variable.name for variable in evaluate.VARIABLES]
    candidate = committed_candidate()
    lines = [",".join(names)]
    for number, feasible, noise in rows:
        lines.append(",".join([str(number), str(feasible), str(noise)] + [f"{candidate[name]:g}" for name in names[3:]]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "trials.csv").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("noises, order", [((180.0, 170.0), [9, 5]), ((170.0, 180.0), [5, 9])])
def test_rescore_takes_the_feasible_trials_by_least_noise(tmp_path, noises, order):
    folder = trials_file(tmp_path / "run", [(5, 1, noises[0]), (7, 0, 100.0), (9, 1, noises[1])])
    listed = search.read_trials(folder / "trials.csv")
    assert [trial.number for trial in listed] == [5, 9]
    ranked = sorted(listed, key=lambda trial: (trial.noise_nv, trial.number))
    assert [trial.number for trial in ranked] == order


@pytest.mark.parametrize("text, message", [
    (None, "cannot be read"),
    ("number,feasible\n1,1\n", "no column 'noise_nv'"),
    ("", "no trial"),
])
def test_trials_table_that_cannot_be_read_stops(tmp_path, text, message):
    path = tmp_path / "trials.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(search.SearchError, match=re.escape(message)):
        search.read_trials(path)


def test_garbled_trial_row_stops_with_its_line(tmp_path):
    folder = trials_file(tmp_path / "run", [(5, 1, 170.0), (9, 1, 180.0)])
    path = folder / "trials.csv"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("9,1,180", "9,yes,180", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(search.SearchError, match=r"trials.csv: line 3 cannot be read \(feasible = 'yes'\)"):
        search.read_trials(path)


def stub_evaluations(monkeypatch, feasible):
    """evaluate() that finds the candidates feasible or not in the order given, without ngspice."""
    from types import SimpleNamespace

    def run(candidates, corners=None, workers=1, batched=True, sizes=None, kit=None, folder=None):
        assert len(candidates) == len(feasible)
        return [SimpleNamespace(feasible=flag, noise_nv=170.0 + index, looped=flag,
                                violations={"following_low": 0.0 if flag else 0.1, "gm_loop": 0.0 if flag else 20.0})
                for index, flag in enumerate(feasible)]

    monkeypatch.setattr(search, "evaluate", run)


def test_rescore_writes_the_first_trial_that_is_feasible_now(tmp_path, monkeypatch):
    folder = trials_file(tmp_path / "run", [(5, 1, 170.0), (9, 1, 171.0), (11, 1, 172.0)])
    stub_evaluations(monkeypatch, [False, True, True])
    out = tmp_path / "sizes.toml"
    trial, evaluation = search.write_rescored(folder, out, 3, 1, "test rescore")
    assert trial.number == 9 and evaluation.noise_nv == 171.0
    text = out.read_text()
    assert text.startswith("# written by test rescore on ")
    assert "trial 9 of run run, the first of its 3 feasible trials of least noise" in text
    report = (folder / "rescore.md").read_text()
    assert "| 5 | 170.0 | 170.0 | no | following_low by 0.1, loop bench not run |" in report
    assert "| 9 | 171.0 | 171.0 | yes | - |" in report


def test_rescore_with_no_trial_feasible_now_stops(tmp_path, monkeypatch):
    folder = trials_file(tmp_path / "run", [(5, 1, 170.0), (9, 1, 171.0)])
    stub_evaluations(monkeypatch, [False, False])
    out = tmp_path / "sizes.toml"
    with pytest.raises(search.SearchError, match="none of the 2 trials of least noise of run is feasible now"):
        search.write_rescored(folder, out, 2, 1, "test rescore")
    assert not out.exists()


def test_rescore_options_that_do_not_fit_refused(tmp_path, capsys):
    for argv, phrase in ((["size", "--rescore", str(tmp_path / "absent")], "is not a run folder"),
                         (["size", "--start", "--top", "3"], "--top belongs to --rescore"),
                         (["size", "--rescore", str(tmp_path), "--trials", "4"], "not to --rescore")):
        assert main(argv) == 1
        error = capsys.readouterr().err
        assert phrase in error and error.count("\n") == 1


def test_rescore_evaluates_in_its_own_order_of_noise(tmp_path, monkeypatch):
    folder = trials_file(tmp_path / "run", [(5, 1, 172.0), (9, 1, 171.0), (11, 1, 171.0)])
    seen = []

    def run(candidates, corners=None, workers=1, batched=True, sizes=None, kit=None, folder=None):
        seen.append(len(candidates))
        return [None] * len(candidates)

    monkeypatch.setattr(search, "evaluate", run)
    scored = search.rescore(folder, 2, scratch=tmp_path / "scratch")
    # equal noise goes by trial number, and the top two are kept
    assert [trial.number for trial, _ in scored] == [9, 11] and seen == [2]
    with pytest.raises(search.SearchError, match="--top 0 must be at least 1"):
        search.rescore(folder, 0, scratch=tmp_path / "scratch")
