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

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (SizesError, SpiceError) as error:
        print(f"trodequad: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
