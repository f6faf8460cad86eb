"""SKY130 layers and rules"""

import math
import numbers

# Database unit and grid
DBU = 0.001
GRID = 0.005

# GDS layers (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "rpm": (86, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "nwell.label": (64, 5),
    "lvtn": (125, 44),
}

# Rules, in um, under their names in the kit's KLayout deck (sky130A_mr.drc)
# or, where that deck lacks the rule, in the kit's other KLayout deck
# (sky130A.lydrc) or Magic's deck (sky130A.tech)
RULES = {
    # wells and implants
    "nwell.1": 0.84,       # nwell width
    "nwell.2a": 1.27,      # nwell spacing
    "diff/tap.8": 0.18,    # nwell enclosure of p diffusion
    "diff/tap.9": 0.34,    # nwell spacing to n diffusion
    "diff/tap.10": 0.18,   # nwell enclosure of n tap
    "diff/tap.11": 0.13,   # nwell spacing to p tap
    "nsdm.2": 0.38,        # implant width (psdm.2 likewise)
    "nsdm.1": 0.38,        # implant spacing (psdm.1 likewise)
    "nsd.5a": 0.125,       # implant enclosure of diffusion and tap (psd.5a likewise)
    "nsd.10b": 0.07011,    # tap area, um2
    # diffusion and tap
    "difftap.1_a": 0.15,   # diffusion width
    "difftap.1_c": 0.15,   # tap width
    "diff/tap.2": 0.42,    # transistor width, nfet_01v8 and pfet_01v8
    "difftap.3": 0.27,     # diffusion and tap spacing
    # poly
    "poly.1a": 0.15,       # poly width, nfet_01v8 and pfet_01v8 length
    "poly.2": 0.21,        # poly spacing
    "poly.4": 0.075,       # poly spacing to diffusion
    "poly.7": 0.25,        # diffusion extension past the gate
    "poly.8": 0.13,        # poly extension past the gate
    # local interconnect contact
    "licon.1": 0.17,       # licon size
    "licon.2": 0.17,       # licon spacing
    "licon.5a": 0.04,      # diffusion enclosure of licon
    "licon.5c": 0.06,      # diffusion enclosure of licon, one direction
    "licon.7": 0.12,       # tap enclosure of licon, one direction
    "licon.8": 0.05,       # poly enclosure of licon
    "licon.8a": 0.08,      # poly enclosure of licon, one direction
    "licon.9": 0.235,      # poly licon spacing to p diffusion (with psdm.5a)
    "licon.11": 0.055,     # diffusion licon spacing to gate
    "licon.4": 0.09,       # npc spacing to diffusion licon
    "licon.14": 0.19,      # poly licon spacing to diffusion
    "licon.15": 0.1,       # npc enclosure of poly licon, from the rule manual (Magic draws npc itself)
    # local interconnect
    "li.1": 0.17,          # li width
    "li.3": 0.17,          # li spacing
    "li.5": 0.08,          # li enclosure of licon, two adjacent sides
    "li.6": 0.0561,        # li area, um2
    # mcon and met1
    "ct.1": 0.17,          # mcon size
    "ct.2": 0.19,          # mcon spacing
    "m1.1": 0.14,          # met1 width
    "m1.2": 0.14,          # met1 spacing
    "m1.4": 0.03,          # met1 enclosure of mcon
    "m1.5": 0.06,          # met1 enclosure of mcon, two adjacent sides
    "m1.6": 0.083,         # met1 area, um2
    # via and met2
    "via.1a": 0.15,        # via size
    "via.2": 0.17,         # via spacing
    "via.4a": 0.055,       # met1 enclosure of via
    "via.5a": 0.085,       # met1 enclosure of via, two adjacent sides
    "m2.1": 0.14,          # met2 width
    "m2.2": 0.14,          # met2 spacing
    "m2.4": 0.055,         # met2 enclosure of via
    "m2.5": 0.085,         # met2 enclosure of via, two adjacent sides
    "m2.6": 0.0676,        # met2 area, um2
    # via2 and met3
    "via2.1a": 0.2,        # via2 size
    "via2.2": 0.2,         # via2 spacing
    "via2.4": 0.04,        # met2 enclosure of via2
    "via2.5": 0.085,       # met2 enclosure of via2, two adjacent sides
    "m3.1": 0.3,           # met3 width
    "m3.2": 0.3,           # met3 spacing
    "m3.4": 0.065,         # met3 enclosure of via2
    "m3.6": 0.24,          # met3 area, um2
    "m3.3cd": 0.4,         # met3 spacing to met3 wider than 3 um
    # via3 and met4
    "via3.1": 0.2,         # via3 size
    "via3.2": 0.2,         # via3 spacing
    "via3.4": 0.06,        # met3 enclosure of via3
    "via3.5": 0.09,        # met3 enclosure of via3, two adjacent sides
    "m4.1": 0.3,           # met4 width
    "m4.2": 0.3,           # met4 spacing
    "m4.3": 0.065,         # met4 enclosure of via3
    "m4.5ab": 0.4,         # met4 spacing to met4 wider than 3 um
    # MIM capacitor, sky130_fd_pr__cap_mim_m3_1
    "capm.1": 1.0,         # capm width
    "capm.2a": 0.84,       # capm spacing
    "capm.2b": 1.2,        # spacing of bottom plates (capm grown by capm.3), and of other met3 to them
    "capm.3": 0.14,        # met3 enclosure of capm
    "capm.4": 0.14,        # capm enclosure of via3
    "capm.5": 0.14,        # capm spacing to via3 on met3
    "capm.11": 1.34,       # met3 of another net to capm (Magic's deck; the KLayout deck asks 0.5)
    # precision poly resistor, sky130_fd_pr__res_high_po
    "licon.1b": 0.19,      # licon slot width
    "licon.1c": 2.0,       # licon slot length
    "licon.2c": 0.51,      # licon slot spacing
    "rpm.1a": 1.27,        # rpm width
    "rpm.3": 0.2,          # rpm enclosure of the resistor poly
    "rpm.4": 0.11,         # psdm enclosure of the resistor poly
    "rpm.5": 0.095,        # npc enclosure of the resistor poly
    "poly.9": 0.48,        # resistor poly spacing to poly and diffusion (Magic's deck)
    # low-threshold implant, sky130_fd_pr__pfet_01v8_lvt
    "lvtn.1a": 0.38,       # lvtn width
    "lvtn.2": 0.38,        # lvtn spacing
    "lvtn.4b": 0.18,       # lvtn enclosure of the gate (sky130A.lydrc; Magic grows its own lvtn by as much)
    "lvtn.3a": 0.18,       # lvtn spacing to a gate outside it (sky130A.lydrc; Magic 0.36 between the devices)
    "lvtn.3b": 0.235,      # lvtn spacing to pfet source and drain outside it (sky130A.lydrc; Magic 0.415)
    "poly.1b": 0.35,       # gate length of pfet_01v8_lvt (Magic's deck)
}

# Device limits: the width of diff/tap.2, the length of poly.1a and the range of the kit's model bins.
# The lvt pfet's bins (sky130_fd_pr__pfet_01v8_lvt__*.pm3.spice) start at l = 0.35 um, as poly.1b does.
DEVICES = {
    "nfet_01v8": {"w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 100.0},
    "pfet_01v8": {"w_min": 0.42, "w_max": 100.0, "l_min": 0.15, "l_max": 100.0},
    "pfet_01v8_lvt": {"w_min": 0.42, "w_max": 100.0, "l_min": 0.35, "l_max": 100.0},
}

# The range of Magic's generator for cap_mim_m3_1 (sky130A.tcl), in um
MIM = {"w_min": 2.0, "w_max": 30.0, "l_min": 2.0, "l_max": 30.0}
# sky130_fd_pr__res_high_po: the width classes of rpm.1b to rpm.1f with the licon slots
# of each head (rpm.1g to rpm.1k). Magic's sky130::sky130_fd_pr__res_high_po_*_defaults
# in sky130A.tcl give lmin 0.5, which res_check enforces, but Magic reads xhrpoly
# 0.08 short of each marker end and its full rules then flag a 0.5 um marker
# (P+ poly.1a, xhrpoly at least 0.35 um), as they do on Magic's own generated cell.
# l_min is therefore 0.51. Neither Magic nor the model sets a maximum length, so
# l_max is the project's own, as for the MOS devices.
RES_HIGH_PO = {
    "slots": {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8},
    "l_min": 0.51,
    "l_max": 100.0,
}


def check_length(device, name, value, low, high, error):
    """Refuse, with error, a length in um that is not a finite number within low to high on the grid."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{device}: {name} must be a number in um, got {value!r}")
    if not math.isfinite(value):
        raise error(f"{device}: {name} must be finite, got {value!r}")
    if value < low - 1e-9:
        raise error(f"{device}: {name} = {value} um is below the minimum of {low} um")
    if value > high + 1e-9:
        raise error(f"{device}: {name} = {value} um is above the maximum of {high} um")
    if not on_grid(value):
        raise error(f"{device}: {name} = {value} um is off the {GRID} um grid")


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6
