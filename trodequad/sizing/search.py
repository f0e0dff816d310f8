import csv
import datetime
import math
import os
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from trodequad import ROOT
from trodequad.corners import corners as locked_corners
from trodequad.spice import KIT
from trodequad.sizing.evaluate import (
    BY_NAME, LOOP_ROWS, ROWS, STATUSES, VARIABLES, EvaluateError, committed_candidate, evaluate, limits, read_sizes,
)
from trodequad.sizing.write import write_candidate

RUNS = ROOT / "runs"
SCRATCH = ROOT / "build" / "runs" / "sizing"

# objectives of a candidate whose figures were never all measured: large, finite and the same for every one
FAILED_NOISE_NV = 1e4
FAILED_F1DEG_MHZ = 0.0
FAILED_IDD_UA = 1e4

# the first population of nsga2 is the start point and its neighbours, since at random over the whole box about a
# third of the candidates run past the 10 um of the lv model and nearly all draw more than 100 uA; tpe keeps its own
# random start, because a cluster of startup trials leaves its prior to steer the next rounds away from them
SPREAD = 0.2

NOISE = ("noise_20.vn_1mhz_nv", "max")
F1DEG = ("gm_20.f1deg_mhz", "min")
IDD = ("supply_40.idd_ua", "max")


class SearchError(EvaluateError):
    pass


# grid of the variables

def snap(name, value):
    variable = BY_NAME[name]
    steps = round((value - variable.low) / variable.step)
    return round(variable.low + steps * variable.step, 6)


def steps_of(variable):
    return round((variable.high - variable.low) / variable.step)


def candidate_of_indices(indices):
    return {variable.name: round(variable.low + int(index) * variable.step, 6)
            for variable, index in zip(VARIABLES, indices)}


def indices_of(candidate):
    return [round((candidate[variable.name] - variable.low) / variable.step) for variable in VARIABLES]


def neighbours(candidate, count, seed, spread=SPREAD):
    """Candidates with every variable moved at random by up to spread of its range, on its steps and in bounds."""
    generator = np.random.default_rng(seed)
    centre = np.array(indices_of(candidate))
    upper = np.array([steps_of(variable) for variable in VARIABLES])
    reach = np.maximum(np.rint(spread * upper), 1).astype(int)
    found = []
    for _ in range(count):
        moved = centre + generator.integers(-reach, reach + 1)
        found.append(candidate_of_indices(np.clip(moved, 0, upper)))
    return found


# trials

@dataclass
class Trial:
    number: int
    round: int
    candidate: dict
    evaluation: object
    repeat_of: int | None = None

    @property
    def status(self):
        return self.evaluation.status

    @property
    def feasible(self):
        return self.evaluation.feasible

    def figure(self, figure):
        return self.evaluation.worst(*figure)

    @property
    def objectives(self):
        """Worst noise, worst f1deg and worst supply current, all to be minimized (f1deg negated)."""
        if self.status == "failed":
            return FAILED_NOISE_NV, -FAILED_F1DEG_MHZ, FAILED_IDD_UA
        found = []
        for figure, failed in ((NOISE, FAILED_NOISE_NV), (F1DEG, FAILED_F1DEG_MHZ), (IDD, FAILED_IDD_UA)):
            value = self.figure(figure)
            found.append(value if math.isfinite(value) else failed)
        return found[0], -found[1], found[2]


def measured_violations(evaluation):
    """The violations of the rows that were measured; a candidate kept off the loop bench misses another row
    already, and its loop rows read 0 here rather than the limits that the evaluation gives them."""
    return {row.name: 0.0 if row.name in LOOP_ROWS and not evaluation.looped else evaluation.violations[row.name]
            for row in ROWS}


def scaled_violations(evaluation, row_limits):
    """Each measured violation over the size of its limit, so that rows of unlike units can be ranked."""
    measured = measured_violations(evaluation)
    return {row.name: measured[row.name] / (abs(row_limits[row.name]) or 1.0) for row in ROWS}


def scaled_constraints(evaluation, row_limits):
    """The constraints of the searches in the order of ROWS: violations as fractions of their limits, so that rows
    of unlike units weigh alike where the samplers rank infeasible trials."""
    scaled = scaled_violations(evaluation, row_limits)
    return [float(scaled[row.name]) for row in ROWS]


def worst_violation(evaluation, row_limits):
    scaled = scaled_violations(evaluation, row_limits)
    name = max(scaled, key=scaled.get)
    row = next(row for row in ROWS if row.name == name)
    return row, measured_violations(evaluation)[name]


def violation_text(evaluation, row_limits):
    """The worst violation as a phrase: "misses idd by 3.78 uA against its max of 100 uA"."""
    row, value = worst_violation(evaluation, row_limits)
    if row.name == "sizes":
        return f"has a finger or length {value:.3g} um outside the lv model"
    unit = f" {row.unit}" if row.unit else ""
    return f"misses {row.name} by {value:.3g}{unit} against its {row.sense} of {row_limits[row.name]:g}{unit}"


def pareto(points):
    """Indices of the points that no other point dominates; every coordinate is minimized."""
    points = [tuple(point) for point in points]
    kept = []
    for index, point in enumerate(points):
        dominated = False
        for other_index, other in enumerate(points):
            if other_index == index:
                continue
            if all(a <= b for a, b in zip(other, point)) and any(a < b for a, b in zip(other, point)):
                dominated = True
                break
            if other == point and other_index < index:
                dominated = True
                break
        if not dominated:
            kept.append(index)
    return kept


@dataclass
class Run:
    method: str
    name: str
    command: str
    seed: int
    counts: dict
    corners: list
    workers: int
    batch: int
    trials: list = field(default_factory=list)
    seconds: float = 0.0
    evaluated: int = 0
    folder: Path | None = None

    @property
    def feasible(self):
        return [trial for trial in self.trials if trial.feasible and trial.repeat_of is None]

    @property
    def best(self):
        """The feasible trial of least worst-corner noise, the first of equals."""
        feasible = self.feasible
        return min(feasible, key=lambda trial: (trial.objectives[0], trial.number)) if feasible else None

    def nearest(self, row_limits):
        """Without a feasible trial, the one whose scaled violations add up to the least."""
        return min(self.trials, key=lambda trial: (sum(scaled_violations(trial.evaluation, row_limits).values()),
                                                   trial.number))

    @property
    def front(self):
        feasible = self.feasible
        kept = pareto([trial.objectives for trial in feasible])
        return sorted((feasible[index] for index in kept), key=lambda trial: trial.objectives)

    @property
    def start(self):
        return self.trials[0] if self.trials else None

    def rate(self):
        return self.evaluated / self.seconds if self.seconds > 0 else 0.0


def _stderr(line):
    print(line, file=sys.stderr, flush=True)


class Rounds:
    """Evaluation of one round of candidates at a time, each round in its own scratch folder."""

    def __init__(self, run, scratch, kit, sizes, progress):
        self.run = run
        self.scratch = Path(scratch or SCRATCH) / run.name
        self.kit = kit
        self.sizes = sizes
        self.progress = progress
        self.seen = {}
        self.count = 0
        self.began = time.monotonic()
        if self.scratch.exists():
            shutil.rmtree(self.scratch)

    def evaluate(self, candidates):
        number = self.count
        self.count += 1
        keys = [tuple(candidate[variable.name] for variable in VARIABLES) for candidate in candidates]
        fresh = {}
        for key, candidate in zip(keys, candidates):
            if key not in self.seen and key not in fresh:
                fresh[key] = candidate
        folder = self.scratch / f"round-{number:04d}"
        found = evaluate(list(fresh.values()), self.run.corners, self.run.workers, sizes=self.sizes, kit=self.kit,
                         folder=folder) if fresh else []
        # a round that ran clean leaves nothing worth keeping; a tool error keeps its decks for reading
        shutil.rmtree(folder, ignore_errors=True)
        evaluations = dict(zip(fresh, found))
        self.run.evaluated += len(fresh)

        trials = []
        for key, candidate in zip(keys, candidates):
            trial_number = len(self.run.trials) + len(trials)
            if key in self.seen:
                earlier = self.seen[key]
                trials.append(Trial(trial_number, number, candidate, earlier.evaluation, earlier.number))
            else:
                trial = Trial(trial_number, number, candidate, evaluations[key])
                self.seen[key] = trial
                trials.append(trial)
        self.run.trials += trials
        self.run.seconds = time.monotonic() - self.began
        return trials

    def report(self, line):
        best = self.run.best
        shown = f"best feasible {best.objectives[0]:.1f} nV/sqrt(Hz)" if best else "none feasible yet"
        self.progress(f"{line}, {shown}, {self.run.seconds / 60:.1f} min")


def _corner_list(corners):
    chosen = list(corners) if corners is not None else locked_corners()
    if not chosen:
        raise SearchError("no corner to search at")
    return chosen


def _check_count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise SearchError(f"{name} = {value!r} must be a whole number of at least {least}")


def _name(method, seed, counts, chosen):
    name = f"{method}-{seed}-{counts}"
    every = [corner.name for corner in locked_corners()]
    names = [corner.name for corner in chosen]
    return name if names == every else name + "-" + "-".join(names)


# optuna

def run_optuna(trials, seed, workers, batch, corners=None, report_dir=RUNS, *, command=None, enqueue=(),
               folder=None, kit=KIT, sizes=None, progress=_stderr):
    """A constrained TPE search for the least worst-corner noise, in rounds of batch trials evaluated together.

    The committed candidate is the first trial and the ones given in enqueue follow it.
    """
    import optuna
    from optuna.distributions import FloatDistribution

    for name, value in (("trials", trials), ("batch", batch), ("workers", workers)):
        _check_count(name, value)
    _check_count("seed", seed, 0)
    chosen = _corner_list(corners)
    sizes = read_sizes(sizes)
    workers = min(workers, os.cpu_count() or 1)
    run = Run("optuna", _name("optuna", seed, trials, chosen), command or "", seed, {"trials": trials},
              chosen, workers, batch)
    rounds = Rounds(run, folder, kit, sizes, progress)
    row_limits = limits()

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=seed))
    start = committed_candidate(sizes)
    for candidate in [start] + [start | candidate for candidate in enqueue]:
        study.enqueue_trial(candidate)
    distributions = {variable.name: FloatDistribution(variable.low, variable.high, step=variable.step)
                     for variable in VARIABLES}

    while len(run.trials) < trials:
        asked = [study.ask(distributions) for _ in range(min(batch, trials - len(run.trials)))]
        candidates = [{name: snap(name, value) for name, value in trial.params.items()} for trial in asked]
        for trial, done in zip(asked, rounds.evaluate(candidates)):
            trial.set_user_attr("constraints", [float(value) for value in done.evaluation.constraints])
            trial.set_user_attr("status", done.status)
            for row, value in zip(ROWS, scaled_constraints(done.evaluation, row_limits)):
                trial.set_constraint(row.name, value)
            study.tell(trial, float(done.objectives[0]))
        rounds.report(f"optuna {len(run.trials)}/{trials} trials")

    write_report(run, report_dir)
    return run


# nsga-ii

def run_nsga2(population, generations, seed, workers, corners=None, report_dir=RUNS, *, command=None,
              folder=None, kit=KIT, sizes=None, progress=_stderr):
    """The NSGA-II front of worst noise, worst f1deg and worst supply current; one evaluation a generation.

    The variables are indices on their 0.01 steps. The first population is the committed candidate and its
    neighbours.
    """
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.config import Config
    from pymoo.core.problem import Problem
    from pymoo.operators.crossover.sbx import SBX
    from pymoo.operators.mutation.pm import PM
    from pymoo.operators.repair.rounding import RoundingRepair
    from pymoo.optimize import minimize

    Config.warnings["not_compiled"] = False
    _check_count("population", population, 4)
    _check_count("generations", generations)
    _check_count("workers", workers)
    _check_count("seed", seed, 0)
    chosen = _corner_list(corners)
    sizes = read_sizes(sizes)
    workers = min(workers, os.cpu_count() or 1)
    run = Run("nsga2", _name("nsga2", seed, f"{population}x{generations}", chosen), command or "", seed,
              {"population": population, "generations": generations}, chosen, workers, population)
    rounds = Rounds(run, folder, kit, sizes, progress)
    row_limits = limits()
    upper = np.array([steps_of(variable) for variable in VARIABLES])

    class Sizing(Problem):
        def __init__(self):
            super().__init__(n_var=len(VARIABLES), n_obj=3, n_ieq_constr=len(ROWS), xl=np.zeros(len(VARIABLES)),
                             xu=upper, vtype=int)

        def _evaluate(self, x, out, *args, **kwargs):
            candidates = [candidate_of_indices(np.clip(np.rint(row), 0, upper)) for row in x]
            done = rounds.evaluate(candidates)
            out["F"] = np.array([trial.objectives for trial in done], dtype=float)
            out["G"] = np.array([scaled_constraints(trial.evaluation, row_limits) for trial in done], dtype=float)
            rounds.report(f"nsga2 generation {rounds.count}/{generations}, {len(run.trials)} candidates, "
                          f"front {len(run.front)}")

    start = committed_candidate(sizes)
    first = np.array([indices_of(candidate) for candidate in [start] + neighbours(start, population - 1, seed)])
    rounding = RoundingRepair()
    algorithm = NSGA2(pop_size=population, sampling=first.astype(float),
                      crossover=SBX(prob=0.9, eta=15, vtype=float, repair=rounding),
                      mutation=PM(eta=20, vtype=float, repair=rounding), eliminate_duplicates=True)
    minimize(Sizing(), algorithm, ("n_gen", generations), seed=seed, verbose=False)

    write_report(run, report_dir)
    return run


# reports

FIELDS = ("number", "round", "status", "feasible", "looped", "repeat_of", "noise_nv", "f1deg_mhz", "idd_ua")


def trial_row(trial):
    row = {
        "number": trial.number,
        "round": trial.round,
        "status": trial.status,
        "feasible": int(trial.feasible),
        "looped": int(trial.evaluation.looped),
        "repeat_of": "" if trial.repeat_of is None else trial.repeat_of,
        "noise_nv": _number(trial.figure(NOISE)),
        "f1deg_mhz": _number(trial.figure(F1DEG)),
        "idd_ua": _number(trial.figure(IDD)),
    }
    row.update({f"violation_{name}": _number(value) for name, value in trial.evaluation.violations.items()})
    row.update({variable.name: f"{trial.candidate[variable.name]:g}" for variable in VARIABLES})
    return row


def _number(value):
    return f"{value:.6g}" if math.isfinite(value) else str(value)


def write_trials(run, path):
    rows = [trial_row(trial) for trial in run.trials]
    names = list(FIELDS) + [f"violation_{row.name}" for row in ROWS] + [variable.name for variable in VARIABLES]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=names)
        writer.writeheader()
        writer.writerows(rows)


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def _figure(value):
    return f"{value:.4g}" if math.isfinite(value) else "-"


def _point_tables(trial, start, row_limits):
    variables = _table(
        ("variable", "unit", "low", "high", "start", "chosen"),
        [(variable.name, variable.unit, f"{variable.low:g}", f"{variable.high:g}", f"{start.candidate[variable.name]:g}",
          f"{trial.candidate[variable.name]:g}") for variable in VARIABLES],
    )
    names = list(trial.evaluation.corners)
    header = ["row", "figure", "limit"] + [f"{name} start" for name in names] + [f"{name} chosen" for name in names]
    rows = []
    for row in ROWS:
        if row.name == "sizes":
            continue
        limit = f"{row.sense} {row_limits[row.name]:g} {row.unit}".rstrip()
        cells = [row.name, row.figure, limit]
        for point in (start, trial):
            for name in names:
                cells.append(_figure(point.evaluation.corners[name].figures.get(row.figure, math.nan)))
        rows.append(cells)
    return variables, _table(header, rows)


def _front_table(run):
    header = ["trial", "noise nV/sqrt(Hz)", "f1deg MHz", "idd uA"] + [variable.name for variable in VARIABLES]
    rows = []
    for trial in run.front:
        noise, f1deg, idd = trial.objectives
        rows.append([trial.number, f"{noise:.1f}", f"{-f1deg:.3f}", f"{idd:.1f}"]
                    + [f"{trial.candidate[variable.name]:g}" for variable in VARIABLES])
    return _table(header, rows)


def report_text(run):
    row_limits = limits()
    counts = ", ".join(f"{key} {value}" for key, value in run.counts.items())
    statuses = {status: sum(trial.status == status for trial in run.trials if trial.repeat_of is None)
                for status in STATUSES}
    repeats = sum(trial.repeat_of is not None for trial in run.trials)
    looped = sum(trial.evaluation.looped for trial in run.trials if trial.repeat_of is None)
    title = "Optuna TPE search" if run.method == "optuna" else "NSGA-II search"
    lines = [
        f"# {title} {run.name}",
        "",
        f"The run was made by `{run.command}`." if run.command else "The run was made from Python.",
        "",
        _table(("item", "value"), [
            ("counts", counts),
            ("seed", run.seed),
            ("corners", ", ".join(corner.name for corner in run.corners)),
            ("workers", run.workers),
            ("candidates a round", run.batch),
            ("trials", len(run.trials)),
            ("evaluated", f"{run.evaluated} ({repeats} repeats read from earlier trials)"),
            ("converged, at bound, failed", ", ".join(str(statuses[status]) for status in STATUSES)),
            ("feasible", len(run.feasible)),
            ("run on the loop bench", looped),
            ("wall time", f"{run.seconds / 60:.1f} min"),
            ("candidates a second", f"{run.rate():.3f}"),
        ]),
        "",
    ]
    best, start = run.best, run.start
    if best:
        noise, f1deg, idd = best.objectives
        lines += [
            "## Chosen point",
            "",
            f"Trial {best.number} is the feasible point of least noise: {noise:.1f} nV/sqrt(Hz), f1deg "
            f"{-f1deg:.3f} MHz and {idd:.1f} uA at 40 uS, each at its worst corner. The start point (trial "
            f"{start.number}) {'is feasible' if start.feasible else violation_text(start.evaluation, row_limits)}.",
            "",
        ]
        chosen = best
    else:
        chosen = run.nearest(row_limits)
        lines += [
            "## Nearest point",
            "",
            f"No trial is feasible. Trial {chosen.number} has the least violation, each as a fraction of its "
            f"limit, and {violation_text(chosen.evaluation, row_limits)}.",
            "",
        ]
    variables, figures = _point_tables(chosen, start, row_limits)
    lines += [variables, "", "The figures of every row at each corner, of the start point and the chosen one:", "",
              figures, ""]
    front = run.front
    lines += ["## Front", ""]
    if front:
        lines += [f"The {len(front)} feasible trials that no other feasible trial betters in noise, f1deg and supply "
                  "current, each at its worst corner:", "", _front_table(run), ""]
    else:
        lines += ["No trial is feasible, so there is no front.", ""]
    lines += ["Every trial is in trials.csv beside this report.", ""]
    return "\n".join(lines)


def write_report(run, report_dir=RUNS):
    folder = Path(report_dir) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    write_trials(run, folder / "trials.csv")
    (folder / "report.md").write_text(report_text(run))
    run.folder = folder
    return folder


# the chosen point

def summary(trial):
    noise, f1deg, idd = trial.objectives
    return (f"trial {trial.number}: {noise:.1f} nV/sqrt(Hz), f1deg {-f1deg:.3f} MHz, {idd:.1f} uA at 40 uS, "
            "each at its worst corner")


def write_best(run, out, sizes=None):
    """Write the best feasible point of a run as a sizes file; without one, stop naming the nearest point's worst
    violation."""
    best = run.best
    report = run.folder / "report.md" if run.folder else None
    if best is None:
        row_limits = limits()
        nearest = run.nearest(row_limits)
        count = f"{len(run.trials)} trial" + ("s" if len(run.trials) != 1 else "")
        raise SearchError(f"no feasible point in {count} (report {report}); the nearest, trial "
                          f"{nearest.number}, {violation_text(nearest.evaluation, row_limits)}")
    comments = [
        f"written by {run.command or 'trodequad.sizing.search'} on {datetime.date.today().isoformat()}; "
        "regenerate it rather than edit it",
        f"run {run.name}, {summary(best)}",
    ]
    return write_candidate(best.candidate, out, comments, sizes)


# a run's trials evaluated again, after the evaluator changed

@dataclass(frozen=True)
class Listed:
    number: int
    noise_nv: float
    candidate: dict


def read_trials(path):
    """The feasible trials of a run's trials.csv, each with its noise and candidate; a garbled row stops."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SearchError(f"{path}: cannot be read ({error.strerror or error})") from None
    except (csv.Error, UnicodeDecodeError) as error:
        raise SearchError(f"{path}: not a trials table ({error})") from None
    needed = ["number", "feasible", "noise_nv"] + [variable.name for variable in VARIABLES]
    if not rows:
        raise SearchError(f"{path}: no trial")
    missing = [name for name in needed if name not in rows[0]]
    if missing:
        raise SearchError(f"{path}: no column {missing[0]!r}")
    found = []
    for index, row in enumerate(rows, start=2):
        try:
            if row["feasible"] not in ("0", "1"):
                raise ValueError(f"feasible = {row['feasible']!r}")
            number = int(row["number"])
            noise = float(row["noise_nv"])
            candidate = {variable.name: float(row[variable.name]) for variable in VARIABLES}
        except (TypeError, ValueError) as error:
            raise SearchError(f"{path}: line {index} cannot be read ({error})") from None
        if row["feasible"] == "1":
            found.append(Listed(number, noise, candidate))
    return found


def rescore(folder, top, workers=1, corners=None, sizes=None, scratch=None):
    """The `top` feasible trials of least noise of a run, in that order, each with its evaluation by the current
    evaluator at every corner."""
    folder = Path(folder)
    if top < 1:
        raise SearchError(f"--top {top} must be at least 1")
    listed = sorted(read_trials(folder / "trials.csv"), key=lambda trial: (trial.noise_nv, trial.number))[:top]
    if not listed:
        raise SearchError(f"{folder / 'trials.csv'}: no feasible trial to evaluate again")
    evaluations = evaluate([trial.candidate for trial in listed], corners, workers, True, sizes,
                           folder=scratch or SCRATCH / f"rescore-{folder.name}")
    return list(zip(listed, evaluations))


def rescore_report(folder, scored, command):
    """Markdown of a rescoring: each trial's noise then and now, and the rows that it misses now."""
    lines = [f"# Trials of {Path(folder).name} evaluated again", "", f"Written by `{command}` on "
             f"{datetime.date.today().isoformat()}: the feasible trials of least noise of trials.csv, in that "
             "order, each evaluated again at every corner by the current evaluator.", ""]
    rows = []
    for trial, evaluation in scored:
        # the loop bench runs only on a candidate that meets every other row, so its rows were not measured
        missed = [f"{name} by {value:.4g}" for name, value in evaluation.violations.items()
                  if value > 0 and (evaluation.looped or name not in LOOP_ROWS)]
        if not evaluation.looped:
            missed.append("loop bench not run")
        noise = f"{evaluation.noise_nv:.1f}" if math.isfinite(evaluation.noise_nv) else "-"
        rows.append((trial.number, f"{trial.noise_nv:.1f}", noise, "yes" if evaluation.feasible else "no",
                     ", ".join(missed) or "-"))
    lines.append(_table(("trial", "noise then", "noise now", "feasible now", "rows missed now, by"), rows))
    return "\n".join(lines) + "\n"


def write_rescored(folder, out, top, workers, command, corners=None, sizes=None, scratch=None):
    """Evaluate a run's best trials again and write the first one that is feasible now; its report goes to
    FOLDER/rescore.md. Returns the trial and its evaluation."""
    folder = Path(folder)
    scored = rescore(folder, top, workers, corners, sizes, scratch)
    (folder / "rescore.md").write_text(rescore_report(folder, scored, command))
    chosen = next(((trial, evaluation) for trial, evaluation in scored if evaluation.feasible), None)
    if chosen is None:
        raise SearchError(f"none of the {len(scored)} trials of least noise of {folder.name} is feasible now "
                          f"(report {folder / 'rescore.md'})")
    trial, evaluation = chosen
    comments = [
        f"written by {command} on {datetime.date.today().isoformat()}; regenerate it rather than edit it",
        f"trial {trial.number} of run {folder.name}, the first of its {len(scored)} feasible trials of least noise "
        f"that the current evaluator finds feasible: {evaluation.noise_nv:.1f} nV/sqrt(Hz) at its worst corner",
    ]
    write_candidate(trial.candidate, out, comments, sizes)
    return trial, evaluation
