"""Signed-off cells"""

from salve import guardring
from salve.ccpair import ccpair
from salve.mimarray import mimarray
from salve.mirror import mirror
from salve.resistor import SIGNED, res_high_po_cell
from salve.tgate import tgate

# the C0 array of the block and a small array of the other options
ARRAYS = {
    "mimarray_c0": {"w": 15.7, "l": 15.7, "rows": 4, "cols": 5, "groups": {"a": 10, "b": 10}, "split": ("a", "b")},
    "mimarray_small": {"w": 6.0, "l": 4.0, "rows": 3, "cols": 3, "groups": {"a": 4, "b": 3}, "split": ("a",)},
}

CELLS = {
    "guardring_p": lambda: guardring.guardring(10.0, 5.0, "p"),
    "guardring_n": lambda: guardring.guardring(10.0, 5.0, "n"),
    "tgate_n2": lambda: tgate((1.0, 2), drive_n=((0.5, 1), (1.0, 1))),
    "tgate_n5": lambda: tgate((2.5, 2), drive_n=((1.0, 1), (2.0, 1))),
    "tgate_n25": lambda: tgate((2.5, 10), drive_n=((1.0, 3), (2.0, 3))),
    "tgate_np": lambda: tgate((2.5, 2), (2.5, 4), drive_n=((1.0, 1), (2.0, 1)),
                              drive_p=((1.0, 2), (2.0, 2)), small=((0.84, 1), (1.68, 1))),
    "mirror_n2": lambda: mirror("nfet_01v8", 2.0, 1.0, 4, m=2, k=2),
    "mirror_pcas": lambda: mirror("pfet_01v8", 2.0, 1.0, 4, m=1, k=2, cascode=(2.0, 0.5)),
    "mirror_nb": lambda: mirror("nfet_01v8", 2.0, 2.0, 2, m=8, k=2),
    "mirror_ns": lambda: mirror("nfet_01v8", 2.0, 1.0, 4, m=3, k=2),
    "ccpair_p160": lambda: ccpair("pfet_01v8", 5.0, 0.5, ("ABBA" * 4, "BAAB" * 4)),
    "ccpair_plvt8": lambda: ccpair("pfet_01v8_lvt", 1.0, 0.5, ("ABBA", "BAAB")),
    "res_hpo_0p35": lambda: res_high_po_cell(*SIGNED["res_hpo_0p35"]),
    "res_hpo_1p41": lambda: res_high_po_cell(*SIGNED["res_hpo_1p41"]),
}
CELLS.update({name: (lambda options=options: mimarray(**options)) for name, options in ARRAYS.items()})
