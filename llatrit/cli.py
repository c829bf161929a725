"""The llatrit command."""

import argparse
import sys

from . import netlist, sizing


def _netlist(args):
    for path in netlist.emit(args.sizing, args.out):
        print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="llatrit", description="sizing of balanced-ternary SRAM on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)

    emit = commands.add_parser("netlist", help="emit cells/trit_buffer.spice and cells/trit_cell.spice from a sizing")
    emit.add_argument("sizing", help="a sizing file, such as sizing/first.toml")
    emit.add_argument("--out", default="cells", help="folder for the netlists (default: cells)")
    emit.set_defaults(run=_netlist)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except sizing.SizingError as error:
        print(f"llatrit: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
