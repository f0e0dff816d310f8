import argparse
import sys

from pathlib import Path

from trodequad.cell import write_quad
from trodequad.calibrate import CalibrationError
from trodequad.equations import EquationError
from trodequad.predict import PredictionError
from trodequad.sizes import SizesError
from trodequad.spice import SpiceError, header, run


def _netlist(args):
    write_quad(args.sizes, args.out)
    print(f"wrote {args.out}")


def _deck(args):
    path = Path(args.deck)
    try:
        title, body = path.read_text().split("\n", 1)
    except (OSError, ValueError):
        raise SpiceError(f"{path}: cannot be read as a deck with a title line") from None
    deck = f"{title}\n{header(args.process, args.temp, args.vdd)}{body}"
    folder = Path(args.folder or f"build/runs/{path.stem}_{args.process}_{args.temp:g}")
    for name, value in run(deck, folder, path.stem).items():
        print(f"{name} = {value:.6g}")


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
    from trodequad.calibrate import CalibrationError, command
    from trodequad.corners import CornerError

    try:
        command(args.out, args.corner, args.jobs)
    except (CalibrationError, CornerError) as error:
        print(f"trodequad: {error}", file=sys.stderr)
        raise SystemExit(1) from None


def _size(args):
    from trodequad.sizing.start import StartError, write_start

    if not args.start:
        raise SizesError("only the starting point is built: use --start")
    command = "python -m trodequad size --start" + (f" --n {args.n:g} --l1 {args.l1:g}" if (args.n, args.l1) != (2.0, 4.0) else "")
    try:
        start = write_start(args.out, args.fit, args.n, args.l1, args.units, command)
    except StartError as error:
        raise SizesError(str(error)) from None
    print(f"wrote {args.out}: n = {start.n:g}, M1 {start.w1_um:g}/{start.l1_um:g} um, M2 {start.w2_um:g}/{start.l2_um:g} um, "
          f"{start.units} units a side")
    for name, points in start.vds_v.items():
        print(f"  {name}: VDS " + ", ".join(f"{gm * 1e6:g} uS at {vds * 1e3:.1f} mV" for gm, vds in points.items()))


def _predict(args):
    import time

    from trodequad.calibrate import read_fit
    from trodequad.corners import corners
    from trodequad.predict import LIMIT, prediction_check, table, worst_row

    began = time.monotonic()
    rows, parts = prediction_check(read_fit(), corners(), Path(args.folder))
    print(table(rows, parts))
    worst = worst_row(rows)
    misses = [row for row in rows if abs(row["deviation"]) > LIMIT]
    print(f"\n{len(rows)} comparisons in {time.monotonic() - began:.1f} s; furthest: {worst['quad']} {worst['corner']} "
          f"{worst['figure']} {worst['deviation'] * 100:+.1f} %; {len(misses)} beyond {LIMIT * 100:.0f} %")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trodequad")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the SPICE netlist of a cell from its sizes file")
    netlist.add_argument("--sizes", default="design/tq_quad.sizes.toml")
    netlist.add_argument("--out", default="cells/tq_quad.spice")
    netlist.set_defaults(run=_netlist)

    deck = commands.add_parser("deck", help="run a study deck with the kit's models at one process and temperature")
    deck.add_argument("deck")
    deck.add_argument("--process", default="tt")
    deck.add_argument("--temp", type=float, default=27.0)
    deck.add_argument("--vdd", type=float, default=1.2)
    deck.add_argument("--folder")
    deck.set_defaults(run=_deck)

    show = commands.add_parser("equations", help="print eqn 1 as derived and the S/N loss beside the letter's Table 2")
    show.set_defaults(run=_equations)

    reproduce = commands.add_parser("reproduce", help="reproduce Table 2 of the letter on its level-3 card and print it beside the letter")
    reproduce.add_argument("--timing", action="store_true", help="also time eight parameter sets in one process against eight processes")
    reproduce.set_defaults(run=_reproduce)

    calibrate = commands.add_parser("calibrate", help="fit the lv device parameters of the equations at every corner and write the fit file")
    calibrate.add_argument("--out", default="design/sg13g2_lv_fit.toml")
    calibrate.add_argument("--corner", action="append", help="calibrate only this corner of the limits file (repeatable)")
    calibrate.add_argument("--jobs", type=int, default=3, help="ngspice processes at once, 1 to 3")
    calibrate.set_defaults(run=_calibrate)

    size = commands.add_parser("size", help="size the quad; --start writes the starting point from the fit and the equations")
    size.add_argument("--start", action="store_true")
    size.add_argument("--n", type=float, default=2.0)
    size.add_argument("--l1", type=float, default=4.0, help="L1 in um")
    size.add_argument("--units", type=int, default=2, help="units a side")
    size.add_argument("--fit", default=None, help="fit file; design/sg13g2_lv_fit.toml when not given")
    size.add_argument("--out", default="design/tq_quad.sizes.toml")
    size.set_defaults(run=_size)

    predict = commands.add_parser("predict", help="predict gm, 1-degree frequency and noise of the sized and the off-optimum quad and simulate them")
    predict.add_argument("--folder", default="build/runs/predict")
    predict.set_defaults(run=_predict)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (SizesError, SpiceError, EquationError, CalibrationError, PredictionError) as error:
        print(f"trodequad: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
