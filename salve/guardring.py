"""Guard ring"""

import math
import numbers

from salve import tech
from salve.draw import Canvas, Rect, count_fit, cut_column, cut_row

R = tech.RULES

# tap wide enough for a licon with the tap's one-direction enclosure on both sides
TAP_WIDTH = R["licon.1"] + 2 * R["licon.7"]
LI_WIDTH = R["licon.1"] + 2 * R["li.5"]
MET1_WIDTH = LI_WIDTH

KINDS = {"p": ("psdm", None), "n": ("nsdm", "nwell")}


class RingError(ValueError):
    """A ring that cannot be drawn."""


def _check_kind(kind):
    if kind not in KINDS:
        raise RingError(f"guardring: kind must be 'p' (p-tap to vss) or 'n' (n-tap in n-well to vdd), "
                        f"got {kind!r}")


def _check_size(width, height):
    for name, value in (("width", width), ("height", height)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise RingError(f"guardring: {name} must be a number in um, got {value!r}")
        if value < R["difftap.3"]:
            raise RingError(f"guardring: inner {name} = {value} um is below the "
                            f"{R['difftap.3']} um tap spacing")
        if not tech.on_grid(value):
            raise RingError(f"guardring: {name} = {value} um is off the {tech.GRID} um grid")


def side_rects(inner, width):
    """The four sides of a ring of the given width around inner: bottom, top, left, right."""
    outer = inner.grown(width)
    return [
        Rect(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def draw(canvas, inner, kind):
    """Draw a contacted tap ring whose inner edge is the rectangle inner.

    kind "p" is a p-tap ring in the substrate, kind "n" an n-tap ring in an
    n-well that also covers everything inside the ring. Returns the met1 sides.
    """
    _check_kind(kind)
    _check_size(inner.width, inner.height)
    implant, well = KINDS[kind]

    # Draw the tap, its implant and the well
    for side in side_rects(inner, TAP_WIDTH):
        canvas.box("tap", side)
    hole = inner.grown(-R["nsd.5a"])
    if min(hole.width, hole.height) < R["nsdm.1"]:
        # Fill a hole narrower than the implant spacing
        canvas.box(implant, inner.grown(TAP_WIDTH + R["nsd.5a"]))
    else:
        for side in side_rects(hole, TAP_WIDTH + 2 * R["nsd.5a"]):
            canvas.box(implant, side)
    if well:
        canvas.box(well, inner.grown(TAP_WIDTH + R["diff/tap.10"]))

    # Contact each side down its middle, with li and met1 over it
    middle = inner.grown(TAP_WIDTH / 2)
    half = R["licon.1"] / 2
    li_inner = inner.grown((TAP_WIDTH - LI_WIDTH) / 2)
    for y in (middle.y0, middle.y1):
        cut_row(canvas, "licon", inner.x0 - TAP_WIDTH, inner.x1 + TAP_WIDTH, y - half,
                R["licon.1"], R["licon.2"], margin=R["licon.7"])
        cut_row(canvas, "mcon", inner.x0 - TAP_WIDTH, inner.x1 + TAP_WIDTH, y - half,
                R["ct.1"], R["ct.2"], margin=R["li.5"] + 0.04)
    # Leave short sides to the contacts of the corners
    for x in (middle.x0, middle.x1):
        if count_fit(inner.height - R["licon.1"], R["licon.1"], R["licon.2"], R["licon.2"]):
            cut_column(canvas, "licon", inner.y0 + half, inner.y1 - half, x - half,
                       R["licon.1"], R["licon.2"], margin=R["licon.2"])
        if count_fit(inner.height - R["licon.1"], R["ct.1"], R["ct.2"], R["ct.2"]):
            cut_column(canvas, "mcon", inner.y0 + half, inner.y1 - half, x - half,
                       R["ct.1"], R["ct.2"], margin=R["ct.2"])
    for side in side_rects(li_inner, LI_WIDTH):
        canvas.box("li", side)
    sides = side_rects(li_inner, MET1_WIDTH)
    for side in sides:
        canvas.box("met1", side)
    return sides


def guardring(width, height, kind="p", net="ring"):
    """A ring alone around a width by height rectangle, labelled as one port."""
    _check_kind(kind)
    _check_size(width, height)
    canvas = Canvas()
    sides = draw(canvas, Rect(0, 0, width, height), kind)
    canvas.pin("met1", net, sides[0])
    return canvas
