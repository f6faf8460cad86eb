"""Common-centroid matched pair"""

from salve import centroid, devices, guardring, route, tech
from salve.draw import Canvas, Rect

R = tech.RULES

SWAP = {"A": "B", "B": "A"}
NETS = {"A": ("da", "ga"), "B": ("db", "gb")}
SOURCE = "s"
KINDS = ("nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
MARGIN = 0.3            # outline to the ring's inner edge

# middle channel: gate tracks of the top row above y = 0, of the bottom row below
GATE_TRACKS = {"ga": 0.75, "gb": 0.25}
ROW_EDGE = 1.5          # y = 0 to the diffusion edge of each row

# outer channel: source and drain tracks, from the row outwards
BUS_FIRST = 0.45
BUS_TRACKS = ("s", "da", "db")

# lanes left of the rows, from the row outwards
LANE_FIRST = 0.6
LANES = ("s", "da")


class PairError(ValueError):
    """A pair that cannot be drawn or cannot be common-centroid."""


def check_pattern(pattern):
    """Refuse a pattern whose devices would not share a centroid or symmetric drains."""
    if isinstance(pattern, str) or not isinstance(pattern, (list, tuple)) or len(pattern) != 2:
        raise PairError(f"ccpair: pattern must be two rows of units, top and bottom, "
                        f"such as ('ABBA', 'BAAB'), got {pattern!r}")
    top, bottom = pattern
    for name, text in (("top", top), ("bottom", bottom)):
        if not isinstance(text, str) or not text or set(text) - set("AB"):
            raise PairError(f"ccpair: the {name} row must be a string of A and B units, got {text!r}")
    if len(top) != len(bottom):
        raise PairError(f"ccpair: the top row has {len(top)} units and the bottom row {len(bottom)}")
    if top.count("A") != top.count("B"):
        raise PairError(f"ccpair: the top row {top} has {top.count('A')} A and {top.count('B')} B units; "
                        f"each row needs as many of each, so an even unit count")
    if top != top[::-1]:
        raise PairError(f"ccpair: the top row {top} must read the same both ways, so that each "
                        f"device's centroid falls on the centre")
    mirror = "".join(SWAP[unit] for unit in top)
    if bottom != mirror:
        raise PairError(f"ccpair: the bottom row must be the top row with A and B exchanged ({mirror}), "
                        f"got {bottom}; the drains are routed symmetric under that exchange")


def _rotated(canvas, cx, cy):
    """The canvas turned by 180 degrees about (cx, cy), with A and B exchanged in the labels."""
    names = {"da": "db", "db": "da", "ga": "gb", "gb": "ga"}
    out = Canvas()
    for layer, rect in canvas.shapes:
        out.shapes.append((layer, Rect(2 * cx - rect.x1, 2 * cy - rect.y1, 2 * cx - rect.x0, 2 * cy - rect.y0)))
    for layer, text, x, y in canvas.labels:
        out.labels.append((layer, names.get(text, text), tech.snap(2 * cx - x), tech.snap(2 * cy - y)))
    return out


def _half(kind, w, l, top, dummies):
    """The top row with its channels, the left lanes and the ga join, about a centre at y = 0."""
    canvas = Canvas()
    columns, gates = devices.unit_nets(SOURCE, [NETS[unit] for unit in top], dummies)
    drawn = devices.row(kind, w, l, columns, gates)
    cx = drawn.diffusion.cx

    # Turn the row over so that its gates face the middle channel
    edge = ROW_EDGE
    canvas.extend(drawn.canvas, 0, edge + w, mirror_y=True)

    def flipped(rect):
        return rect.mirrored_y().moved(0, edge + w)

    # Run each column out to its track above the row
    bus = {net: tech.snap(edge + w + BUS_FIRST + index * route.TRACK_PITCH) for index, net in enumerate(BUS_TRACKS)}
    spans = {net: [] for net in BUS_TRACKS}
    for (x, net), strip in zip(drawn.columns, drawn.strips):
        route.drop(canvas, x, flipped(strip).cy, bus[net])
        spans[net].append(x)

    # Take each gate pad down to its track; tie the dummy pads to the outer columns
    first_x, last_x = drawn.columns[0][0], drawn.columns[-1][0]
    for net, pad, _, _ in drawn.pads:
        pad = flipped(pad)
        if net == SOURCE:
            route.tie_pad(canvas, pad, first_x if pad.cx < cx else last_x, flipped(drawn.strips[0]).cy)
        else:
            route.drop(canvas, tech.snap(pad.cx), pad.cy, GATE_TRACKS[net])

    # Draw the middle tracks, joined to the bottom row's ga by a strip over the left dummies
    dummy_pads = [flipped(pad) for net, pad, _, _ in drawn.pads if net == SOURCE]
    x_join = tech.snap(min(pad.cx for pad in dummy_pads))
    x_end = 2 * cx - x_join
    for net, y in GATE_TRACKS.items():
        route.track(canvas, x_join, x_end, y)
    route.drop(canvas, x_join, GATE_TRACKS["ga"], -GATE_TRACKS["gb"])
    route.drop(canvas, x_join, -GATE_TRACKS["gb"], GATE_TRACKS["ga"])

    # Draw the lanes left of the row, and the bus tracks out to them
    left = drawn.canvas.bbox(("met1",)).x0
    lanes = {net: tech.snap(left - LANE_FIRST - index * route.LANE_PITCH) for index, net in enumerate(LANES)}
    right = {net: 2 * cx - x for net, x in lanes.items()}
    route.track(canvas, lanes["s"], right["s"], bus["s"])
    route.track(canvas, lanes["da"], max(spans["da"]), bus["da"])
    route.track(canvas, min(spans["db"]), right["da"], bus["db"])
    route.lane(canvas, lanes["s"], [bus["s"], -bus["s"]])
    route.lane(canvas, lanes["da"], [bus["da"], -bus["db"]])
    return canvas, cx, lanes, x_join


def ccpair(kind, w, l, pattern=("ABBA", "BAAB"), dummies=2):
    """Draw two matched transistors, A and B, in two rows about a common centroid.

    Each letter of pattern is a unit of two fingers of width w about a shared
    drain; sources are shared along each row and dummy fingers tied to s end
    both rows. The bottom row is the top row turned about the centre with A
    and B exchanged, and so is all of the routing, so both drains and both
    gates see the same wiring. Ports: da db ga gb s, and body on the ring
    (an n-tap ring for pfet_01v8 and pfet_01v8_lvt, a p-tap ring for
    nfet_01v8). The lvtn of pfet_01v8_lvt covers each row whole.
    """
    if kind not in KINDS:
        raise PairError(f"ccpair: kind must be one of {', '.join(KINDS)}, got {kind!r}")
    devices.check_size(kind, w, l, 1, "top")
    check_pattern(pattern)
    centroid.whole("ccpair", PairError, "dummies", dummies, 1)
    return draw(kind, w, l, pattern[0], dummies)


def draw(kind, w, l, top, dummies):
    """Draw a pair from the top row alone, with no check of the pattern."""
    half, cx, lanes, x_join = _half(kind, w, l, top, dummies)
    canvas = Canvas()
    canvas.extend(half)
    canvas.extend(_rotated(half, cx, 0.0))

    # Ring everything with the body tap
    inner = canvas.bbox().grown(MARGIN)
    _, well, _ = devices.LAYERS[kind]
    ring = guardring.draw(canvas, inner, "n" if well else "p")

    # Bring each gate out to the ring's outer edge and label the ports
    outer = inner.grown(guardring.TAP_WIDTH)
    y_ga = GATE_TRACKS["ga"]
    ga = canvas.box("met2", Rect(outer.x0, y_ga - route.TRACK_HEIGHT / 2, x_join, y_ga + route.TRACK_HEIGHT / 2))
    gb = canvas.box("met2", Rect(2 * cx - x_join, -y_ga - route.TRACK_HEIGHT / 2, outer.x1,
                                 -y_ga + route.TRACK_HEIGHT / 2))
    canvas.pin("met2", "ga", Rect(ga.x0, ga.y0, ga.x0 + 0.4, ga.y1))
    canvas.pin("met2", "gb", Rect(gb.x1 - 0.4, gb.y0, gb.x1, gb.y1))
    for net, x, y in (("da", lanes["da"], 0.0), ("db", 2 * cx - lanes["da"], 0.0), ("s", lanes["s"], 0.0)):
        canvas.pin("met3", net, Rect(x - route.LANE_WIDTH / 2, y - 0.2, x + route.LANE_WIDTH / 2, y + 0.2))
    canvas.pin("met1", "body", ring[0])
    return canvas
