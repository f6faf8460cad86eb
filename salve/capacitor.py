"""MIM capacitor generator"""

from salve import tech
from salve.draw import Canvas, Rect, cut_positions

R = tech.RULES
DEVICE = "sky130_fd_pr__cap_mim_m3_1"

# top-plate via3 column along the right edge of capm
VIA_SPACE = 0.4
TOP_ENCLOSURE = R["m4.3"] + 0.035


class CapacitorError(ValueError):
    """A capacitor size that the kit forbids."""


def check_size(w, l):
    for name, value in (("w", w), ("l", l)):
        tech.check_length(DEVICE, name, value, tech.MIM[f"{name}_min"], tech.MIM[f"{name}_max"], CapacitorError)


class Mim:
    """One drawn MIM capacitor: capm over its met3 bottom plate, met4 on the top plate."""

    def __init__(self, w, l):
        self.w = w
        self.l = l
        self.canvas = Canvas()
        self.ports = {}
        self.capm = None


def mim(w, l):
    """Draw a w by l um cap_mim_m3_1 with its lower left capm corner at the origin.

    The ports are "top", a met4 strip over a column of via3 along the right
    edge of capm, and "bot", the met3 bottom plate.
    """
    check_size(w, l)
    dev = Mim(tech.snap(w), tech.snap(l))
    canvas = dev.canvas

    # Draw capm and the bottom plate
    dev.capm = canvas.box("capm", Rect(0, 0, dev.w, dev.l))
    dev.ports["bot"] = canvas.box("met3", dev.capm.grown(R["capm.3"]))

    # Contact the top plate along one edge only. Magic counts met4 over capm
    # as met4 to met3 overlap, which a met4 plate over the whole capm would
    # add to the capacitor (about 4% at 16 um).
    size = R["via3.1"]
    x = dev.w - R["capm.4"] - size
    ys = cut_positions(0, dev.l, size, VIA_SPACE, R["capm.4"], "via3")
    for y in ys:
        canvas.box("via3", Rect(x, y, x + size, y + size))
    column = Rect(x, ys[0], x + size, ys[-1] + size)
    dev.ports["top"] = canvas.box("met4", column.grown(TOP_ENCLOSURE))
    return dev
