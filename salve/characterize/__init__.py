"""Characterisation benches"""

import argparse
import sys
from pathlib import Path

from salve.spice import LIMITS, SpiceError, read_corners


def command_line(name, description, cells, out):
    """The options that every characterisation command takes."""
    parser = argparse.ArgumentParser(prog=f"python -m salve.characterize.{name}", description=description)
    parser.add_argument("--cells", nargs="+", default=list(cells), metavar="CELL")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corner names (default: all)")
    parser.add_argument("--netlist-dir", default="build/extracted")
    parser.add_argument("--out", default=out)
    parser.add_argument("--limits", default=str(LIMITS), help="file with the [[corner]] tables")
    return parser


def chosen_corners(parser, args, cells):
    """The corners that args name, after refusing unknown cells and corners."""
    unknown = [cell for cell in getattr(args, "cells", ()) if cell not in cells]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)} (choose from {', '.join(cells)})")
    corners = read_corners(args.limits)
    if not args.corners:
        return corners
    known = {corner.name: corner for corner in corners}
    missing = [name for name in args.corners if name not in known]
    if missing:
        parser.error(f"unknown corner {', '.join(missing)} (choose from {', '.join(known)})")
    return [known[name] for name in args.corners]


def run_command(parser, argv, cells, run):
    """Parse argv, run run(cells, corners, netlist folder, out) and print its table; 1 on a SpiceError."""
    args = parser.parse_args(argv)
    try:
        corners = chosen_corners(parser, args, cells)
        _, table = run(args.cells, corners, args.netlist_dir, args.out)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(table, end="")
    name = parser.prog.rsplit(".", 1)[-1]
    print(f"wrote {Path(args.out) / f'{name}.md'} and {Path(args.out) / f'{name}.csv'}", file=sys.stderr)
    return 0
