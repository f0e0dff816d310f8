import argparse
import sys

from pathlib import Path

from trodequad.cell import write_quad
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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (SizesError, SpiceError) as error:
        print(f"trodequad: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
