"""Command line: swidri layout | lef | verilog."""

import argparse
import sys

from .kit import KitError
from .layout import LayoutError, draw
from .lef import LefError, write_lef
from .verilog import VerilogError, write_verilog


def main(argv=None):
    parser = argparse.ArgumentParser(prog="swidri")
    commands = parser.add_subparsers(dest="command", required=True)
    layout = commands.add_parser("layout", help="draw a cell into GDS")
    layout.add_argument("cell")
    layout.add_argument("--out", required=True)
    lef = commands.add_parser("lef", help="write a cell's LEF from its GDS")
    lef.add_argument("cell")
    lef.add_argument("--gds", required=True)
    lef.add_argument("--out", required=True)
    verilog = commands.add_parser("verilog", help="write a cell's Verilog model")
    verilog.add_argument("cell")
    verilog.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "layout":
            draw(args.cell, args.out)
        elif args.command == "lef":
            write_lef(args.cell, args.gds, args.out)
        elif args.command == "verilog":
            write_verilog(args.cell, args.out)
    except (KitError, LayoutError, LefError, VerilogError) as error:
        print(f"swidri {args.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
