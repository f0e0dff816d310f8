import argparse
import math
import re
import sys

from pathlib import Path

from trodequad import ROOT
from trodequad.calibrate import CalibrationError
from trodequad.cell import write_cell
from trodequad.corners import CornerError
from trodequad.equations import EquationError
from trodequad.extracted import ExtractedError
from trodequad.fit import START_FIT, FitError
from trodequad.integrator import DESIGN
from trodequad.predict import PredictionError
from trodequad.sizes import SizesError
from trodequad.sizing.start import START_L1_UM, START_N, StartError
from trodequad.spice import SpiceError, deck_text, run

ERRORS = (ExtractedError, SizesError, SpiceError, EquationError, CalibrationError, FitError, PredictionError, CornerError, StartError)
SIZES = DESIGN
START = ROOT / "design" / "tq_integrator.start.sizes.toml"
RUNS = ROOT / "runs"
PREDICT_RUNS = ROOT / "build" / "runs" / "predict"

# study decks run inside the temperature range of the lv models and at most 10 % over the nominal supply
TEMP_RANGE_C = (-55.0, 150.0)
VDD_RANGE_V = (0.0, 1.32)
NOMINAL_VDD_V = 1.2

# a first line that ngspice would take as a title although it is a statement
STATEMENT = re.compile(r"^\s*([.+]|$)")
ELEMENT_WITH_VALUE = re.compile(
    r"^\s*[a-z]\w*(\s+\S+){2,}\s+([-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*|\{[^}]*\})\s*$", re.IGNORECASE
)


class UsageError(ValueError):
    pass


class Parser(argparse.ArgumentParser):
    """Usage faults end in one line and exit 1, as every other fault of the tool does."""

    def error(self, message):
        self.exit(1, f"{self.prog}: {message}\n")


class Help(argparse.ArgumentDefaultsHelpFormatter):
    """Defaults in every option's help line, except where there is none to show."""

    def _get_help_string(self, action):
        if action.default is None or action.default is False or isinstance(action.default, Path):
            return action.help
        return super()._get_help_string(action)


def in_repository(path):
    return f"default: {Path(path).relative_to(ROOT)} in the repository"


def finite(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not a finite number")
    return value


def output_file(path, *inputs):
    """An output file that can be written: not a folder, not below a file, and none of the inputs."""
    path = Path(path)
    if path.is_dir():
        raise UsageError(f"{path}: is a folder, not a file to write")
    for parent in path.parents:
        if parent.exists() and not parent.is_dir():
            raise UsageError(f"{path}: {parent} is a file, so nothing can be written below it")
    for source in inputs:
        if source is not None and path.resolve() == Path(source).resolve():
            raise UsageError(f"{path}: is also an input of the command, which would be overwritten")
    return path


def output_folder(path):
    path = Path(path)
    if path.exists() and not path.is_dir():
        raise UsageError(f"{path}: is a file, not a folder for the runs")
    for parent in path.parents:
        if parent.exists() and not parent.is_dir():
            raise UsageError(f"{path}: {parent} is a file, so no folder can be made below it")
    return path


def _netlist(args):
    out = output_file(args.out or ROOT / "build" / "cells" / f"{args.cell}.spice", args.sizes)
    write_cell(args.cell, args.sizes, out)
    print(f"wrote {out}")


def read_deck(path):
    """Title and body of a study deck, refusing a deck whose first line is a statement rather than a title."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpiceError(f"{path}: not a text file") from None
    title, _, body = text.partition("\n")
    cells = set(re.findall(r"^\s*\.subckt\s+(\S+)", body, flags=re.IGNORECASE | re.MULTILINE))
    last = title.split()[-1] if title.split() else ""
    instance = title.strip()[:1].lower() == "x" and (last in cells or last.startswith("sg13_"))
    if STATEMENT.match(title) or ELEMENT_WITH_VALUE.match(title) or instance:
        raise SpiceError(f"{path}: the first line must be a title, but it reads {title.strip()!r}")
    if not body.strip():
        raise SpiceError(f"{path}: holds no circuit after its title")
    return title, body


def _deck(args):
    low, high = TEMP_RANGE_C
    if not low <= args.temp <= high:
        raise UsageError(f"--temp {args.temp:g} is outside {low:g} to {high:g} C")
    low, high = VDD_RANGE_V
    vdd = NOMINAL_VDD_V if args.vdd is None else args.vdd
    if not low < vdd <= high:
        raise UsageError(f"--vdd {vdd:g} is outside {low:g} to {high:g} V")
    path = Path(args.deck)
    title, body = read_deck(path)
    if args.vdd is not None and "{vdd}" not in body:
        raise SpiceError(f"{path}: no supply is fed from {{vdd}}, so --vdd could not act on it")
    folder = output_folder(args.folder or ROOT / "build" / "runs" / f"{path.stem}_{args.process}_{args.temp:g}_{vdd:g}")
    deck = deck_text(title, body, args.process, args.temp, vdd)
    found = run(deck, folder, path.stem)
    if not found:
        raise SpiceError(f"{path}: printed no figure as 'name = number'")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def _benches(args):
    from trodequad.benches import write_benches

    folder = output_folder(args.out)
    for path in write_benches(args.sizes, folder):
        print(f"wrote {path}")


LETTER_SN_DB = {2: 3.2, 3: 1.4, 5: 0.4, 10: 0.2}


def _equations(args):
    from trodequad import equations

    print(equations.derived_eqn1_text())
    print()
    print("S/N loss by eqn 4 beside Table 2 of the letter")
    print(f"{'n':>4} {'eqn 4 (dB)':>11} {'Table 2 (dB)':>13} {'bias factor':>12}")
    for n, table in LETTER_SN_DB.items():
        print(f"{n:>4} {equations.sn_loss_db(n):>11.2f} {table:>13.1f} {equations.bias_current_factor(n):>12.3f}")


def _reproduce(args):
    from trodequad import letter
    from trodequad.spice import worker_folder

    folder = worker_folder("letter")
    rows = letter.reproduce(folder=folder)
    print("1-degree frequency in MHz on the level-3 card of Table 1, beside Table 2 of the letter")
    print("(* limited by non-quasi-static effects in the letter; compensated rows take the worse of TOX2 at +1 % and -1 %)")
    print(f"{'':<14}" + "".join(f"{f'VDS = {vds:g} V':^28}" for vds in letter.VDS_V))
    print(f"{'':<14}" + f"{'ngspice':>10}{'letter':>9}{'ratio':>9}" * len(letter.VDS_V))
    for row in rows:
        cells = ""
        for vds, value, table, ratio in zip(letter.VDS_V, row.f1deg_mhz, row.letter_mhz, row.ratios):
            mark = "*" if vds == 1.0 else " "
            cells += f"{value:>10.3g}{table:>8.3g}{mark}{ratio:>9.2f}"
        print(f"{row.name:<14}{cells}")

    point = rows[0].runs[letter.VDS_V.index(0.1)]
    predicted = letter.predicted_uncompensated_hz(0.1, point["vdsat1"]) / 1e6
    print()
    print(f"uncompensated at VDS = 0.1 V: {point['f1deg'] / 1e6:.4g} MHz in ngspice, {predicted:.4g} MHz by eqns 2a and 2b "
          f"(VDSSAT = {point['vdsat1']:.4g} V), ratio {point['f1deg'] / 1e6 / predicted:.3f}")

    print()
    print("Cgd1 - Cgd2 over Cgd1 at VDS = 0.1 V, by cause")
    print(f"{'n':>4}{'LD, WD':>10}{'overlap':>10}{'TOX 1 %':>10}")
    for n in letter.N_VALUES:
        shares = letter.cgd_shares(n, 0.1, point["vdsat1"])
        print(f"{n:>4}" + "".join(f"{100 * shares[key]:>9.2f}%" for key in ("area", "overlap", "tox")))
    print(f"runs in {folder}")

    if args.timing:
        timing = letter.timing(folder=folder / "timing")
        print()
        print(f"{timing.sets} parameter sets: {timing.one_process_s * 1e3:.1f} ms in one ngspice process, "
              f"{timing.separate_s * 1e3:.1f} ms in {timing.sets} processes "
              f"(best of 3, results differ by {timing.largest_difference:.1e} at most)")


def _calibrate(args):
    from trodequad.calibrate import command
    from trodequad.fit import fit_file
    from trodequad.integrator import design_vcm_v

    vcm = args.vcm if args.vcm is not None else design_vcm_v(SIZES)
    command(output_file(args.out if args.out is not None else fit_file(vcm)), args.corner, args.jobs, vcm)


def _size(args):
    if args.rescore is not None:
        return _rescore(args)
    if args.top is not None:
        raise UsageError("--top belongs to --rescore")
    if args.optuna or args.nsga2:
        return _search(args)
    for option in SEARCH_OPTIONS:
        if getattr(args, option) is not None:
            raise UsageError(f"--{option} belongs to --optuna or --nsga2, not to --start")
    from trodequad.sizing.start import write_start

    out = output_file(args.out or (START if args.cell == "tq_integrator" else SIZES), args.fit)
    command = "python -m trodequad size --start"
    if (args.n, args.l1) != (START_N, START_L1_UM):
        command += f" --n {args.n:g} --l1 {args.l1:g}"
    if args.units != 2:
        command += f" --units {args.units}"
    if args.cell != "tq_integrator":
        command += f" --cell {args.cell}"
    start = write_start(out, args.fit, args.n, args.l1, args.units, command, args.cell)
    print(f"wrote {out}: n = {start.n:g}, M1 {start.w1_um:g}/{start.l1_um:g} um, M2 {start.w2_um:g}/{start.l2_um:g} um, "
          f"{start.units} units a side")
    for name, points in start.vds_v.items():
        print(f"  {name}: VDS " + ", ".join(f"{gm * 1e6:g} uS at {vds * 1e3:.1f} mV" for gm, vds in points.items()))


# the noise gain falls with vcm first (architecture, Budgets), so the search tries the start point at lower vcm early
START_VCM_STEPS = ({"vcm_v": 0.5}, {"vcm_v": 0.55})

# feasible trials of least noise that --rescore evaluates again
RESCORE_TOP = 10

# counts of the full search, which `make size` runs
SEARCH_DEFAULTS = {"trials": 320, "batch": 16, "population": 24, "generations": 12, "seed": 1}
SEARCH_OPTIONS = ("trials", "batch", "population", "generations", "seed", "workers", "corner")
SIZE_START_DEFAULTS = {"n": START_N, "l1": START_L1_UM, "units": 2, "cell": "tq_integrator", "fit": START_FIT}
OPTUNA_ONLY = ("trials", "batch")
NSGA2_ONLY = ("population", "generations")


def default_workers():
    import os

    return min(8, os.cpu_count() or 1)


def _search(args):
    from trodequad.corners import corners
    from trodequad.sizing.search import run_nsga2, run_optuna, summary, write_best

    method = "optuna" if args.optuna else "nsga2"
    for option in ("n", "l1", "units", "cell", "fit"):
        if getattr(args, option) != SIZE_START_DEFAULTS[option]:
            raise UsageError(f"--{option} belongs to --start")
    for option in NSGA2_ONLY if method == "optuna" else OPTUNA_ONLY:
        if getattr(args, option) is not None:
            raise UsageError(f"--{option} belongs to --{'nsga2' if method == 'optuna' else 'optuna'}")
    counts = {name: getattr(args, name) if getattr(args, name) is not None else SEARCH_DEFAULTS[name]
              for name in (OPTUNA_ONLY if method == "optuna" else NSGA2_ONLY) + ("seed",)}
    workers = args.workers if args.workers is not None else default_workers()
    least = {"population": 4, "seed": 0}
    for name, value in list(counts.items()) + [("workers", workers)]:
        if value < least.get(name, 1):
            raise UsageError(f"--{name} {value} must be at least {least.get(name, 1)}")

    chosen = corners()
    if args.corner:
        known = {corner.name: corner for corner in chosen}
        unknown = [name for name in args.corner if name not in known]
        if unknown:
            raise UsageError(f"corner {unknown[0]!r} is not in the limits file ({', '.join(known)})")
        chosen = [known[name] for name in dict.fromkeys(args.corner)]
    out = output_file(args.out) if args.out is not None else None
    if method == "optuna" and out is None:
        out = output_file(SIZES)
    runs = output_folder(args.runs)

    command = f"python -m trodequad size --{method}" + "".join(f" --{name} {value}" for name, value in counts.items())
    if args.corner:
        command += " --corner " + " ".join(corner.name for corner in chosen)
    # both searches start from the start point, so a search never starts from the sizes that an earlier one chose
    if method == "optuna":
        run = run_optuna(counts["trials"], counts["seed"], workers, counts["batch"], chosen, runs, command=command,
                         enqueue=START_VCM_STEPS, sizes=START)
    else:
        run = run_nsga2(counts["population"], counts["generations"], counts["seed"], workers, chosen, runs,
                        command=command, sizes=START)
    report = run.folder / "report.md"
    if out is None:
        if run.best is None:
            print(f"no feasible point in {len(run.trials)} trials; report {report}")
        else:
            print(f"best feasible {summary(run.best)}; report {report}")
        return
    write_best(run, out, START)
    print(f"wrote {out}: {summary(run.best)}; report {report}")


def _rescore(args):
    from trodequad.sizing.search import write_rescored

    for option in ("n", "l1", "units", "cell", "fit"):
        if getattr(args, option) != SIZE_START_DEFAULTS[option]:
            raise UsageError(f"--{option} belongs to --start")
    for option in SEARCH_OPTIONS:
        if option != "workers" and getattr(args, option) is not None:
            raise UsageError(f"--{option} belongs to --optuna or --nsga2, not to --rescore")
    folder = Path(args.rescore)
    if not folder.is_dir():
        raise UsageError(f"{folder} is not a run folder of the sizing flow")
    top = args.top if args.top is not None else RESCORE_TOP
    workers = args.workers if args.workers is not None else default_workers()
    if workers < 1:
        raise UsageError(f"--workers {workers} must be at least 1")
    out = output_file(args.out or SIZES)
    shown = folder.resolve()
    try:
        shown = shown.relative_to(ROOT)
    except ValueError:
        pass
    command = f"python -m trodequad size --rescore {shown} --top {top}"
    trial, evaluation = write_rescored(folder, out, top, workers, command, sizes=START)
    print(f"wrote {out}: trial {trial.number} of {folder.name}, {evaluation.noise_nv:.1f} nV/sqrt(Hz) at its worst "
          f"corner; report {folder / 'rescore.md'}")


def _predict(args):
    from trodequad.corners import corners
    from trodequad.fit import read_fit
    from trodequad.integrator import design_vcm_v, read_integrator

    chosen = corners()
    if args.corner:
        known = {corner.name: corner for corner in chosen}
        if args.corner not in known:
            raise UsageError(f"corner {args.corner!r} is not in the limits file ({', '.join(known)})")
        chosen = [known[args.corner]]
    if args.cell:
        for option in ("post_layout", "wiring", "against", "extracted"):
            if getattr(args, option):
                raise UsageError(f"--{option.replace('_', '-')} belongs to the quad's prediction, not to --cell")
        if args.vcm is not None:
            raise UsageError("--vcm belongs to the quad's prediction; the integrator's common mode is in its sizes file")
        return _predict_cell(args, read_fit(vcm_v=read_integrator(Path(args.sizes or SIZES)).vcm_v), chosen)
    if args.simulate:
        raise UsageError("--simulate runs the integrator's benches, so it needs --cell")
    if args.sizes is None:
        for option in ("post_layout", "wiring", "against"):
            if getattr(args, option):
                raise UsageError(f"--{option.replace('_', '-')} needs --sizes")
        if args.vcm is not None:
            raise UsageError("--vcm needs --sizes; the prediction check runs at the design's common mode")
        return _prediction_check(args, read_fit(vcm_v=design_vcm_v(SIZES)), chosen)
    if args.extracted is not None:
        raise UsageError("--extracted belongs to the prediction check, without --sizes")
    if args.wiring is not None and not args.post_layout:
        raise UsageError("--wiring is the extracted cell's, so it needs --post-layout")
    if args.against is not None and args.wiring is None:
        raise UsageError("--against compares with the extracted cell, so it needs --wiring")
    from trodequad.integrator import is_integrator_file

    if is_integrator_file(args.sizes):
        if args.vcm is not None:
            raise UsageError("--vcm belongs to a quad's sizes file; an integrator's common mode is in its sizes file")
        vcm = read_integrator(args.sizes).vcm_v
    else:
        vcm = args.vcm if args.vcm is not None else design_vcm_v(SIZES)
    _predict_sizes(args, read_fit(vcm_v=vcm), chosen)


def _predict_sizes(args, fit, chosen):
    from trodequad.extracted import quad_couplings_f, read_wiring
    from trodequad.predict import LIMIT, against_signoff, predict_sizes
    from trodequad.read import file_text
    from trodequad.sizes import read_sizes

    couplings = None if args.wiring is None else quad_couplings_f(read_wiring(args.wiring), str(args.wiring))
    lines, found = predict_sizes(read_sizes(args.sizes), fit, chosen, args.post_layout, couplings)
    print("\n".join(lines))
    if args.against is None:
        return
    rows = against_signoff(found, file_text(args.against, PredictionError), str(args.against))
    for row in rows:
        print(f"{row['corner']}.signoff_f1deg_mhz = {row['measured']:.6g}")
        print(f"{row['corner']}.f1deg_deviation_percent = {row['deviation'] * 100:.3g}")
    misses = [row for row in rows if not row["passed"]]
    if misses:
        worst = max(misses, key=lambda row: abs(row["deviation"]))
        raise PredictionError(f"{len(misses)} of {len(rows)} 1-degree frequencies are beyond {LIMIT * 100:.0f} % of "
                              f"signoff's, the furthest at {worst['corner']} ({worst['deviation'] * 100:+.1f} %)")


def _predict_cell(args, fit, chosen):
    from trodequad.cell_predict import cell_table, compare_cell, miss_message, noise_table, prediction_lines, write_netlists
    from trodequad.integrator import read_integrator

    path = Path(args.sizes or SIZES)
    sizes = read_integrator(path)
    lines, _ = prediction_lines(sizes, fit, chosen)
    print("\n".join(lines))
    if not args.simulate:
        return
    name = path.name.split(".")[0]
    folder = output_folder(args.folder) / f"cell_{name}"
    rows, found = compare_cell(name, sizes, fit, chosen, write_netlists(sizes, folder), folder)
    print()
    print(cell_table(rows))
    print()
    print(noise_table(name, found))
    message = miss_message(rows)
    if message:
        raise PredictionError(message)


def _prediction_check(args, fit, chosen):
    import time

    from trodequad.predict import prediction_check, table, worst_row

    folder = output_folder(args.folder)
    began = time.monotonic()
    rows, parts = prediction_check(fit, chosen, folder, args.extracted)
    print(table(rows, parts))
    worst = worst_row(rows)
    misses = [row for row in rows if not row["passed"]]
    print(f"\n{len(rows)} comparisons in {time.monotonic() - began:.1f} s; furthest: {worst['quad']} {worst['corner']} "
          f"{worst['figure']} at {worst['share'] * 100:.0f} % of its allowed error; {len(misses)} missed")
    if misses:
        raise PredictionError(f"{len(misses)} of {len(rows)} comparisons missed, the furthest {worst['quad']} "
                              f"{worst['corner']} {worst['figure']} at {worst['share'] * 100:.0f} % of its allowed error"
                              + ("" if worst["sense"] else " and of the wrong sense"))


def parser():
    formatter = Help
    top = Parser(
        prog="trodequad", formatter_class=formatter,
        description="Size and check the cross-coupled triode quad on IHP SG13G2. Relative paths are taken from the "
                    "current folder; the defaults lie in the repository.",
    )
    commands = top.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", formatter_class=formatter,
                                  help="write the SPICE netlist of the quad from its sizes file")
    netlist.add_argument("--sizes", type=Path, default=SIZES,
                         help=f"sizes file, the integrator's or a quad's ({in_repository(SIZES)})")
    netlist.add_argument("--cell", default="tq_quad", choices=("tq_quad", "tq_integrator"), help="cell to write")
    netlist.add_argument("--out", type=Path,
                         help="netlist to write, which `make netlist-update` copies to cells/ "
                              "(default: build/cells/CELL.spice in the repository)")
    netlist.set_defaults(run=_netlist)

    benches = commands.add_parser("benches", formatter_class=formatter,
                                  help="write the sign-off benches of the quad and the integrator from their templates")
    benches.add_argument("--sizes", type=Path, default=SIZES, help=f"the integrator's sizes file ({in_repository(SIZES)})")
    benches.add_argument("--out", type=Path, default=ROOT / "build" / "benches",
                         help="folder to write, which `make netlist-update` copies to benches/ "
                              "(default: build/benches in the repository)")
    benches.set_defaults(run=_benches)

    deck = commands.add_parser("deck", formatter_class=formatter,
                               help="run a study deck with the kit's models at one process, temperature and supply")
    deck.add_argument("deck", help="ngspice deck with a title line, its supply fed from {vdd}")
    deck.add_argument("--process", default="tt", help="MOS corner of cornerMOSlv.lib (tt, ss, ff, sf, fs)")
    deck.add_argument("--temp", type=finite, default=27.0, help="temperature in C")
    deck.add_argument("--vdd", type=finite, help=f"supply in V, given to the deck as {{vdd}}, which it must use "
                                                  f"(default: {NOMINAL_VDD_V:g})")
    deck.add_argument("--folder", help="run folder (default: build/runs/DECK_PROCESS_TEMP_VDD)")
    deck.set_defaults(run=_deck)

    show = commands.add_parser("equations", formatter_class=formatter,
                               help="print eqn 1 as derived and the S/N loss beside the letter's Table 2")
    show.set_defaults(run=_equations)

    reproduce = commands.add_parser("reproduce", formatter_class=formatter,
                                    help="reproduce Table 2 of the letter on its level-3 card and print it beside the letter")
    reproduce.add_argument("--timing", action="store_true",
                           help="also time eight parameter sets in one process against eight processes")
    reproduce.set_defaults(run=_reproduce)

    calibrate = commands.add_parser("calibrate", formatter_class=formatter,
                                    help="fit the lv device parameters of the equations at every corner and write the fit file")
    calibrate.add_argument("--vcm", type=finite,
                           help="nmos |VGS| in V, the common mode of the quad's gates (default: vcm_v of "
                                f"{SIZES.relative_to(ROOT)})")
    calibrate.add_argument("--out", type=Path,
                           help="fit file to write (default: design/sg13g2_lv_fit_vcmVCM.toml in the repository)")
    calibrate.add_argument("--corner", action="append",
                           help="calibrate only this corner of the limits file (repeatable; needs --out away from the "
                                "committed fit)")
    calibrate.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, 1 to 3")
    calibrate.set_defaults(run=_calibrate)

    size = commands.add_parser(
        "size", formatter_class=formatter,
        help="size the integrator: --start writes the starting point from the fit and the equations, --optuna the "
             "point of least noise from a constrained search, --nsga2 the front of noise, f1deg and supply current",
    )
    method = size.add_mutually_exclusive_group(required=True)
    method.add_argument("--start", action="store_true", help="write the starting point")
    method.add_argument("--optuna", action="store_true",
                        help="search with Optuna's TPE for the least noise at 1 MHz at the worst corner, every row "
                             "of the evaluation a constraint at every corner, and write the best feasible point")
    method.add_argument("--rescore", type=Path, metavar="RUN",
                        help="evaluate the feasible trials of least noise of a run folder again with the current "
                             "evaluator, in that order, and write the first that is still feasible; the report goes "
                             "to RUN/rescore.md")
    method.add_argument("--nsga2", action="store_true",
                        help="search with pymoo's NSGA-II for the front of worst noise, f1deg and supply current; "
                             "with --out, write its point of least noise")
    size.add_argument("--trials", type=int,
                      help=f"with --optuna, trials in all, the start point first (default: {SEARCH_DEFAULTS['trials']})")
    size.add_argument("--batch", type=int,
                      help=f"with --optuna, trials asked and evaluated together (default: {SEARCH_DEFAULTS['batch']})")
    size.add_argument("--population", type=int,
                      help=f"with --nsga2, candidates a generation, at least 4 (default: {SEARCH_DEFAULTS['population']})")
    size.add_argument("--generations", type=int,
                      help=f"with --nsga2, generations, the first one included (default: {SEARCH_DEFAULTS['generations']})")
    size.add_argument("--top", type=int,
                      help=f"with --rescore, how many trials to evaluate again (default: {RESCORE_TOP})")
    size.add_argument("--seed", type=int, help=f"seed of the sampler (default: {SEARCH_DEFAULTS['seed']})")
    size.add_argument("--workers", type=int,
                      help="ngspice processes at once, up to the cores (default: the cores, at most 8)")
    size.add_argument("--corner", nargs="+", metavar="NAME",
                      help="search at these corners of the limits file only (default: every corner)")
    size.add_argument("--runs", type=Path, default=RUNS,
                      help=f"folder of the search reports, each in RUNS/NAME ({in_repository(RUNS)})")
    size.add_argument("--n", type=finite, default=START_N, help="with --start, M2 is drawn at W1/n by n*L1")
    size.add_argument("--l1", type=finite, default=START_L1_UM, help="with --start, L1 in um")
    size.add_argument("--units", type=int, default=2, help="with --start, units a side, even")
    size.add_argument("--cell", default="tq_integrator", choices=("tq_integrator", "tq_quad"),
                      help="with --start, the integrator, or the quad alone")
    size.add_argument("--fit", type=Path, default=START_FIT,
                      help=f"with --start, the fit file, whose nmos |VGS| is the start point's common mode "
                           f"({in_repository(START_FIT)})")
    size.add_argument("--out", type=Path,
                      help=f"sizes file to write (default: {START.relative_to(ROOT)} in the repository for --start, "
                           f"{SIZES.relative_to(ROOT)} for --start --cell tq_quad, "
                           f"{SIZES.relative_to(ROOT)} for --optuna, none for --nsga2); the searches start from "
                           f"{START.relative_to(ROOT)}")
    size.set_defaults(run=_size)

    predict = commands.add_parser(
        "predict", formatter_class=formatter,
        help="with --sizes, predict a quad at Gm = 20 uS; with --cell, the integrator; without either, hold the "
             "predictions of the project's quads to ngspice and exit 1 when one misses",
    )
    predict.add_argument("--sizes", type=Path,
                         help="sizes file of a quad to predict, at every corner of the limits file; with --cell, the "
                              f"integrator's ({in_repository(SIZES)})")
    predict.add_argument("--cell", action="store_true",
                         help="predict the integrator: vtune for 20 uS, f1deg, noise at 1 MHz and supply current")
    predict.add_argument("--simulate", action="store_true",
                         help="with --cell, also run the gm, noise and supply benches on the netlists of the sizes file, "
                              "written below --folder, and exit 1 when a figure is beyond 30 %% of its prediction")
    predict.add_argument("--corner", help="one corner of the limits file only")
    predict.add_argument("--vcm", type=finite,
                         help="with --sizes of a quad alone, the common mode of its gates in V, which chooses the fit "
                              f"file; an integrator's sizes file holds its own (default: vcm_v of "
                              f"{SIZES.relative_to(ROOT)})")
    predict.add_argument("--post-layout", action="store_true",
                         help="with --sizes, the extracted devices (the kit's pre_layout = 0)")
    predict.add_argument("--wiring", type=Path,
                         help="with --post-layout, the extracted netlist whose gate-drain wiring adds to Cgd1 and Cgd2")
    predict.add_argument("--against", type=Path,
                         help="with --wiring, signoff's spec/values.csv, whose quad_f1deg figures the prediction must "
                              "meet within 30 %%")
    predict.add_argument("--extracted", type=Path,
                         help="without --sizes, an extracted netlist of the sized quad to add to the prediction check")
    predict.add_argument("--folder", type=Path, default=PREDICT_RUNS,
                         help=f"run folder of the prediction check and of --simulate ({in_repository(PREDICT_RUNS)})")
    predict.set_defaults(run=_predict)
    return top


def main(argv=None):
    try:
        args = parser().parse_args(argv)
    except SystemExit as done:
        return done.code
    try:
        args.run(args)
    except (*ERRORS, UsageError) as error:
        print(f"trodequad: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"trodequad: {where}{error.strerror or error}", file=sys.stderr)
        return 1
    except Exception as error:
        # a fault of the tool itself still ends in one line, named by its type
        print(f"trodequad: internal error, {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
