"""Write the GDS of every signed-off cell"""

import argparse
import pathlib
import sys

from salve import draw
from salve.cells import CELLS


def write_cell(name, folder):
    layout = draw.new_layout()
    cell = layout.create_cell(name)
    CELLS[name]().write(layout, cell)
    path = pathlib.Path(folder) / f"{name}.gds"
    draw.save(layout, path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS of SALVE cells")
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*", help="cell names (default: all)")
    args = parser.parse_args(argv)
    names = args.cells or sorted(CELLS)
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"error: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2
    pathlib.Path(args.folder).mkdir(parents=True, exist_ok=True)
    for name in names:
        print(f"layout {name} -> {write_cell(name, args.folder)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
