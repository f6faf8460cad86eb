"""cs_filter schematic writer"""

import sys

from salve import sheet
from salve.sheet import block

WRITER = "salve/cs_filter_schematic.py"
INPUTS = ("inp", "inn", "pha_p", "pha_n", "phb_p", "phb_n", "rsta", "rstb", "rda", "rdb")
PORTS = (("vdd", "iopin"), ("vss", "iopin"), *((name, "ipin") for name in INPUTS),
         ("outp", "opin"), ("outn", "opin"))
SYMBOL_PINS = (("vdd", 0, -240, "inout"), ("vss", 0, 240, "inout"),
               *((name, -120, -180 + 40 * index, "in") for index, name in enumerate(INPUTS)),
               ("outp", 120, -20, "out"), ("outn", 120, 20, "out"))

# Picture of the whole sheet, in schematic units and pixels
AREA = (-420, -320, 2900, 1160)
IMAGE = (2400, 1100)
ROW = 320

# Cells of each switch. A commutator has the LNTA on a, which the switch layout takes out on its outer diffusion
# strips and the switch schematic draws on the source pin, so that the junction estimate gives the LNTA those strips.
COMMUTATOR = "tgate_n2"
RESET = "tgate_n25"
READOUT = "tgate_n5"


def column(cell, x, switches):
    """Switches of one cell stacked in a column, as (name, a, b, en)."""
    return [block("switch", cell, name, x, ROW * index, f"{a} {b} {en} vdd vss")
            for index, (name, a, b, en) in enumerate(switches)]


def commutator(path):
    """The four switches of a path: plus phase straight, minus phase crossed."""
    plus, minus = f"ph{path}_p", f"ph{path}_n"
    first, second = f"p{path}1", f"p{path}2"
    return [(f"xc{path}1", "op", first, plus), (f"xc{path}2", "on", second, plus),
            (f"xc{path}3", "op", second, minus), (f"xc{path}4", "on", first, minus)]


def reset(path):
    """Reset across the plates and from each plate to vcm."""
    first, second = f"p{path}1", f"p{path}2"
    return [(f"xr{path}p", first, second, f"rst{path}"), (f"xr{path}1", first, "vcm", f"rst{path}"),
            (f"xr{path}2", second, "vcm", f"rst{path}")]


def readout():
    return [(f"xrd{path}{side}", f"p{path}{side}", output, f"rd{path}")
            for path in ("a", "b") for side, output in (("1", "outp"), ("2", "outn"))]


GROUPS = [
    ("LNTA", 100, [block("lnta", "lnta", "xlnta", 160, 0, "vdd vss inp inn op on vcm")]),
    ("path A commutator", 560, column(COMMUTATOR, 600, commutator("a"))),
    ("path B commutator", 960, column(COMMUTATOR, 1000, commutator("b"))),
    ("path A reset", 1360, column(RESET, 1400, reset("a"))),
    ("path B reset", 1760, column(RESET, 1800, reset("b"))),
    ("readout", 2160, column(READOUT, 2200, readout())),
    ("C0 array", 2560, [block("array", "mimarray_c0", "xarray", 2640, 0, "pa1 pa2 pb1 pb2 vss vss")]),
]


def schematic():
    return sheet.schematic("cs_filter", WRITER, GROUPS, PORTS, titles=-200)


def symbol():
    return sheet.symbol(WRITER, SYMBOL_PINS, "charge-sampling filter", width=100, height=220)


def main(argv=None):
    return sheet.main("cs_filter", schematic(), symbol(), AREA, IMAGE, argv)


if __name__ == "__main__":
    sys.exit(main())
