"""Signed-off cells"""

from salve import guardring
from salve.resistor import SIGNED, res_high_po_cell
from salve.tgate import tgate

CELLS = {
    "guardring_p": lambda: guardring.guardring(10.0, 5.0, "p"),
    "guardring_n": lambda: guardring.guardring(10.0, 5.0, "n"),
    "tgate_n2": lambda: tgate((1.0, 2), drive_n=((0.5, 1), (1.0, 1))),
    "tgate_n5": lambda: tgate((2.5, 2), drive_n=((1.0, 1), (2.0, 1))),
    "tgate_n25": lambda: tgate((2.5, 10), drive_n=((1.0, 3), (2.0, 3))),
    "tgate_np": lambda: tgate((2.5, 2), (2.5, 4), drive_n=((1.0, 1), (2.0, 1)),
                              drive_p=((1.0, 2), (2.0, 2)), small=((0.84, 1), (1.68, 1))),
    "res_hpo_0p35": lambda: res_high_po_cell(*SIGNED["res_hpo_0p35"]),
    "res_hpo_1p41": lambda: res_high_po_cell(*SIGNED["res_hpo_1p41"]),
}
