"""High-resistance poly resistor"""

import math
import numbers

from salve import guardring, tech
from salve.draw import Canvas, Rect, cut_positions

R = tech.RULES
LIMITS = tech.RES_HIGH_PO

# Poly past each marker end: the licon slot and its poly enclosure. Magic
# turns this head plus li.5 of the marker into the resistor terminal, which
# must reach 2.16 um (licon.1c + li.5).
HEAD = R["licon.1c"] + R["licon.8a"]
PITCH_GAP = R["poly.9"]

# Magic spaces the slots 0.52 um apart, wider than licon.2c, and the slot
# counts of rpm.1g to rpm.1k hold at that pitch, so the same pitch is used here.
SLOT_SPACE = 0.52

# mcon array inset in the head li, as Magic places it
MCON_MARGIN = 0.08

# Ring clear of the resistor implants by the psdm spacing
RING_GAP = R["nsdm.1"] + R["nsd.5a"]

# Signed-off cells: (width, length of each segment, segments)
SIGNED = {
    "res_hpo_0p35": (0.35, 20.0, 2),
    "res_hpo_1p41": (1.41, 10.0, 2),
}


class ResistorError(ValueError):
    """A resistor size that the kit or the rule deck forbids."""


class Resistor:
    """Geometry of one drawn resistor: shapes, terminal boxes and sizes."""

    def __init__(self, w, l, segments):
        self.w = w
        self.l = l
        self.segments = segments
        self.model = model_name(w)
        self.canvas = Canvas()
        self.ports = {}
        self.bars = []
        self.markers = []
        self.outline = None


def model_name(w):
    return f"sky130_fd_pr__res_high_po_{w:.2f}".replace(".", "p")


def width_class(width):
    """The kit's width class that width names, or a ResistorError."""
    device = "sky130_fd_pr__res_high_po"
    classes = ", ".join(f"{w:g}" for w in LIMITS["slots"])
    if isinstance(width, bool) or not isinstance(width, numbers.Real) or not math.isfinite(width):
        raise ResistorError(f"{device}: width must be a number in um, one of {classes}; got {width!r}")
    for w in LIMITS["slots"]:
        if abs(width - w) < 1e-9:
            return w
    raise ResistorError(f"{device}: width = {width} um is not a width class of the kit ({classes} um)")


def check_size(width, length, segments):
    w = width_class(width)
    device = model_name(w)
    tech.check_length(device, "length", length, LIMITS["l_min"], LIMITS["l_max"], ResistorError)
    if isinstance(segments, bool) or not isinstance(segments, numbers.Integral):
        raise ResistorError(f"{device}: segments must be a whole number, got {segments!r}")
    if segments < 1:
        raise ResistorError(f"{device}: segments = {segments} must be at least 1")
    return w, tech.snap(length), int(segments)


def _widen(span):
    """Growth on each side, rounded up to the grid, that brings span to rpm.1a."""
    short = max(0.0, R["rpm.1a"] - span) / 2
    return math.ceil(round(short / tech.GRID, 6)) * tech.GRID


def _head(canvas, bar, y_marker, sign, slots):
    """Contact one head of a bar, from its marker end at y_marker out to the poly end (sign -1 below, +1 above)."""
    def span(a, b):
        return tuple(sorted((y_marker + sign * a, y_marker + sign * b)))

    # Cut the licon slots, each reaching the marker end
    slot_lo, slot_hi = span(0, R["licon.1c"])
    used = slots * R["licon.1b"] + (slots - 1) * SLOT_SPACE
    first = tech.snap(bar.cx - used / 2)
    for index in range(slots):
        x = first + index * (R["licon.1b"] + SLOT_SPACE)
        canvas.box("licon", Rect(x, slot_lo, x + R["licon.1b"], slot_hi))

    # Cover the head with li, li.5 into the marker
    li_lo, li_hi = span(-R["li.5"], HEAD)
    canvas.box("li", Rect(bar.x0, li_lo, bar.x1, li_hi))

    # Drop an array of mcons onto a met1 pad
    xs = cut_positions(bar.x0, bar.x1, R["ct.1"], R["ct.2"], MCON_MARGIN, "mcon")
    ys = cut_positions(li_lo, li_hi, R["ct.1"], R["ct.2"], MCON_MARGIN, "mcon")
    for x in xs:
        for y in ys:
            canvas.box("mcon", Rect(x, y, x + R["ct.1"], y + R["ct.1"]))
    return canvas.box("met1", Rect(xs[0], ys[0], xs[-1] + R["ct.1"], ys[-1] + R["ct.1"]).grown(R["m1.5"]))


def res_high_po(width, length, segments=1):
    """Draw a sky130_fd_pr__res_high_po of segments bars in series, each length um between its heads.

    The bars stand side by side along x, their markers from y = 0 to y = length.
    Neighbouring heads are joined on met1, alternately at the top and at the
    bottom. Port p is the bottom head of the first bar, m the free head of the last.
    """
    w, l, segments = check_size(width, length, segments)
    res = Resistor(w, l, segments)
    canvas = res.canvas
    slots = LIMITS["slots"][w]

    # Draw the bars, their markers and npc
    pads = []
    for index in range(segments):
        x0 = tech.snap(index * (w + PITCH_GAP))
        bar = canvas.box("poly", Rect(x0, -HEAD, x0 + w, l + HEAD))
        res.bars.append(bar)
        res.markers.append(canvas.box("polyres", Rect(x0, 0, x0 + w, l)))
        canvas.box("npc", bar.grown(R["rpm.5"]))
        pads.append((_head(canvas, bar, 0, -1, slots), _head(canvas, bar, l, +1, slots)))

    # Cover all bars with one rpm and psdm, at least rpm.1a wide
    poly = res.bars[0].union(res.bars[-1]).grown(R["rpm.3"])
    res.outline = poly.grown(_widen(poly.width), _widen(poly.height))
    canvas.box("rpm", res.outline)
    canvas.box("psdm", res.outline)

    # Join the heads in series, top then bottom
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        left, right = pads[index][end], pads[index + 1][end]
        canvas.box("met1", left.union(right))

    res.ports["p"] = pads[0][0]
    res.ports["m"] = pads[-1][1 if segments % 2 else 0]
    return res


def res_high_po_cell(width, length, segments=1):
    """A resistor inside a p-tap ring, with ports p and m on its heads and b on the ring."""
    res = res_high_po(width, length, segments)
    canvas = Canvas()
    canvas.extend(res.canvas)

    # Ring the resistor clear of its implants
    ring = guardring.draw(canvas, res.outline.grown(RING_GAP), "p")

    # Label the ports on met1
    canvas.pin("met1", "p", res.ports["p"])
    canvas.pin("met1", "m", res.ports["m"])
    canvas.pin("met1", "b", ring[0])
    return canvas
