"""Tracks, strips and vias"""

from salve import tech
from salve.draw import Rect

R = tech.RULES

# met2 tracks and the met1 landing of a via1 on them
TRACK_HEIGHT = 0.3
TRACK_PITCH = 0.5
STRIP_WIDTH = R["via.1a"] + 2 * R["via.4a"]
LANDING = R["via.1a"] / 2 + R["via.5a"]

# met3 lanes and the met2 landing of a via2 on them
LANE_WIDTH = R["via2.1a"] + 2 * R["m3.4"]
LANE_PITCH = 0.7
LANE_REACH = R["via2.1a"] / 2 + R["via2.5"]


def via1(canvas, x, y):
    half = R["via.1a"] / 2
    canvas.box("via", Rect(x - half, y - half, x + half, y + half))


def via2(canvas, x, y):
    half = R["via2.1a"] / 2
    canvas.box("via2", Rect(x - half, y - half, x + half, y + half))


def track(canvas, x0, x1, y):
    """A met2 track at y that reaches past x0 and x1 far enough to land a via on either."""
    lo, hi = sorted((x0, x1))
    reach = max(R["via.1a"] / 2 + R["m2.5"], LANE_REACH)
    return canvas.box("met2", Rect(lo - reach, y - TRACK_HEIGHT / 2, hi + reach, y + TRACK_HEIGHT / 2))


def drop(canvas, x, y_from, y_to):
    """A met1 strip at x from y_from to a via1 at y_to."""
    lo, hi = sorted((y_from, y_to))
    if y_to <= y_from:
        lo = y_to - LANDING
    else:
        hi = y_to + LANDING
    via1(canvas, x, y_to)
    return canvas.box("met1", Rect(x - STRIP_WIDTH / 2, lo, x + STRIP_WIDTH / 2, hi))


def strip(canvas, x, y_from, y_to):
    """A met1 strip at x from y_from to y_to, with no via."""
    return canvas.box("met1", Rect(x - STRIP_WIDTH / 2, y_from, x + STRIP_WIDTH / 2, y_to))


def tie_pad(canvas, pad, x, y):
    """Widen a met1 pad over the column strip at x and run that strip from the pad to y."""
    canvas.box("met1", Rect(min(pad.x0, x - STRIP_WIDTH / 2), pad.y0, max(pad.x1, x + STRIP_WIDTH / 2), pad.y1))
    return strip(canvas, x, min(pad.cy, y), max(pad.cy, y))


def lane(canvas, x, ys):
    """A met3 lane at x joining met2 tracks at ys through via2."""
    lo, hi = min(ys), max(ys)
    for y in ys:
        via2(canvas, x, y)
    return canvas.box("met3", Rect(x - LANE_WIDTH / 2, lo - LANE_REACH, x + LANE_WIDTH / 2, hi + LANE_REACH))
