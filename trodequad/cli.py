import argparse
import sys

from trodequad.cell import write_quad
from trodequad.sizes import SizesError


def _netlist(args):
    write_quad(args.sizes, args.out)
    print(f"wrote {args.out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="trodequad")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the SPICE netlist of a cell from its sizes file")
    netlist.add_argument("--sizes", default="design/tq_quad.sizes.toml")
    netlist.add_argument("--out", default="cells/tq_quad.spice")
    netlist.set_defaults(run=_netlist)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except SizesError as error:
        print(f"trodequad: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
