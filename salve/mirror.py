"""Current mirror"""

from salve import centroid, devices, guardring, route, tech
from salve.draw import Canvas, Rect

R = tech.RULES

RAIL = "rail"
GATE = "in"
CASCODE_GATE = "cas"
MARGIN = 0.3            # outline to the ring's inner edge
BUS_FIRST = 0.45        # diffusion edge to the first track of a channel
PAD_CLEAR = 0.8         # diffusion edge under a gate row to the first track past it
ISLAND_GAP = R["difftap.3"]
LANE_FIRST = 0.6


class MirrorError(ValueError):
    """A mirror that cannot be drawn or cannot keep its centroids on the centre."""


def branches(nf, m, k):
    """{branch: unit count} of the reference and its k outputs, outputs first so that the reference sits inside."""
    units = {f"out{index}": m * nf // 2 for index in range(1, k + 1)}
    units[GATE] = nf // 2
    return units


def check(kind, w, l, nf, m, k, cascode, dummies):
    if kind not in ("nfet_01v8", "pfet_01v8"):
        raise MirrorError(f"mirror: kind must be 'nfet_01v8' or 'pfet_01v8', got {kind!r}")
    devices.check_size(kind, w, l, 1, "top")
    for name, value in (("nf", nf), ("m", m), ("k", k), ("dummies", dummies)):
        centroid.whole("mirror", MirrorError, name, value, 1)
    if nf % 2:
        raise MirrorError(f"mirror: nf = {nf} reference fingers, but the fingers come in pairs about "
                          f"a drain, so nf must be even")
    if cascode is not None:
        try:
            cascode_w, cascode_l = cascode
        except (TypeError, ValueError):
            raise MirrorError(f"mirror: cascode must be None or a (w, l) pair, got {cascode!r}") from None
        devices.check_size(kind, cascode_w, cascode_l, 1, "top")
    odd = [name for name, count in branches(nf, m, k).items() if count % 2]
    if len(odd) > 1:
        raise MirrorError(f"mirror: {' and '.join(odd)} have an odd number of two-finger units "
                          f"({nf} reference fingers, m = {m}); only one of them can take the middle of the "
                          f"row, so make nf a multiple of 4 or m even")


def pattern(nf, m, k):
    """The branch of each two-finger unit along the row, about the centre."""
    units = branches(nf, m, k)
    slots = centroid.place(1, sum(units.values()), units, (), "mirror", MirrorError, reserved=(centroid.DUMMY,))
    return [slot.group for slot in slots]


def drain(branch, cascode):
    """The net of a branch's drain in the mirror row: the branch itself, or the node under its cascode."""
    return f"n{branch}" if cascode else branch


def mirror(kind, w, l, nf, m=1, k=1, cascode=None, dummies=2):
    """Draw a current mirror: a diode-connected reference of nf fingers and k outputs of m times its fingers.

    The two-finger units of all branches share one row, placed in mirrored
    pairs so that every branch's centroid lies on the centre, with dummy
    fingers tied to rail at both ends. With cascode = (w, l), a second row
    holds one cascode island per branch, gates on cas, and the reference
    takes the wide-swing form (in drives the mirror gates and is the drain
    of the reference cascode). Ports: in, out1 to outk, cas, and rail on the
    ring (a p-tap ring for nfet_01v8, an n-tap ring for pfet_01v8).
    """
    check(kind, w, l, nf, m, k, cascode, dummies)
    return draw(kind, w, l, pattern(nf, m, k), nf, m, k, cascode, dummies)


def draw(kind, w, l, units, nf, m, k, cascode, dummies):
    """Draw a mirror from the branch of each unit, with no check of the pattern."""
    canvas = Canvas()
    columns, gates = devices.unit_nets(RAIL, [(drain(branch, cascode), GATE) for branch in units], dummies)
    main = devices.row(kind, w, l, columns, gates)
    canvas.extend(main.canvas)
    outputs = [f"out{index}" for index in range(1, k + 1)]

    # Lay the mirror drains out on tracks below the row
    below = [drain(branch, cascode) for branch in ([GATE] if cascode else []) + outputs]
    low = {net: tech.snap(-BUS_FIRST - index * route.TRACK_PITCH) for index, net in enumerate(below)}
    spans = {("low", net): [] for net in low}
    for (x, net), strip in zip(main.columns, main.strips):
        if net in low:
            route.drop(canvas, x, strip.cy, low[net])
            spans[("low", net)].append(x)

    # Tie the dummy gates to the outer rail columns
    pads = {}
    for net, pad, _, _ in main.pads:
        if net == RAIL:
            x = main.columns[0][0] if pad.cx < main.diffusion.cx else main.columns[-1][0]
            route.tie_pad(canvas, pad, x, main.strips[0].cy)
        else:
            pads[net] = pad
    gate_pad = pads[GATE]

    high = {}
    if cascode is None:
        # Join each reference drain to the gate pad above it
        for (x, net), strip in zip(main.columns, main.strips):
            if net == GATE:
                route.strip(canvas, x, strip.cy, gate_pad.cy)
        canvas.pin("met1", GATE, gate_pad)
    else:
        high = _cascodes(canvas, kind, w, main, gate_pad, cascode, outputs, low, spans)

    # Run each track over its branches and label the outputs
    levels = {"low": low, "high": high}
    for (level, net), xs in spans.items():
        route.track(canvas, min(xs), max(xs), levels[level][net])
    for net in outputs:
        level = "high" if net in high else "low"
        y = levels[level][net]
        x = min(spans[(level, net)])
        canvas.pin("met2", net, Rect(x - 0.2, y - route.TRACK_HEIGHT / 2, x + 0.2, y + route.TRACK_HEIGHT / 2))

    # Ring everything with the rail tap, and run the rail columns down to it
    inner = canvas.bbox().grown(MARGIN)
    ring = guardring.draw(canvas, inner, "p" if kind == "nfet_01v8" else "n")
    for (x, net), strip in zip(main.columns, main.strips):
        if net == RAIL:
            route.strip(canvas, x, ring[0].cy, strip.cy)
    canvas.pin("met1", RAIL, ring[0])
    return canvas


def _cascodes(canvas, kind, w, main, gate_pad, cascode, outputs, low, spans):
    """Draw the cascode row above the mirror row and route it; returns the tracks between the rows."""
    cascode_w, cascode_l = cascode
    order = [GATE] + outputs
    sizes = {branch: 2 * sum(1 for _, net in main.columns if net == drain(branch, cascode)) for branch in order}

    # Stack the tracks between the rows: in, then the mirror drains again, then the outputs
    between = [GATE] + [drain(branch, cascode) for branch in order] + outputs
    first = tech.snap(w + PAD_CLEAR)
    high = {net: tech.snap(first + index * route.TRACK_PITCH) for index, net in enumerate(between)}
    spans.update({("high", net): [] for net in between})
    base = tech.snap(high[between[-1]] + BUS_FIRST)

    # Draw one island of cascode fingers per branch, centred over the mirror row
    islands = []
    for branch in order:
        columns = [drain(branch, cascode) if index % 2 == 0 else branch for index in range(sizes[branch] + 1)]
        islands.append(devices.row(kind, cascode_w, cascode_l, columns, [CASCODE_GATE] * sizes[branch]))
    width = sum(island.diffusion.width for island in islands) + ISLAND_GAP * (len(islands) - 1)
    x = tech.snap(main.diffusion.cx - width / 2)
    placed = []
    for island in islands:
        canvas.extend(island.canvas, x, base)
        placed.append((island, x))
        x = tech.snap(x + island.diffusion.width + ISLAND_GAP)
    outline = Rect(placed[0][1], base, x - ISLAND_GAP, base + cascode_w)
    implant = "nsdm" if kind == "nfet_01v8" else "psdm"
    canvas.box(implant, outline.grown(R["nsd.5a"]))

    # Drop every cascode column to its track and join the cascode pads
    pads = []
    for island, dx in placed:
        for (x, net), strip in zip(island.columns, island.strips):
            route.drop(canvas, x + dx, strip.cy + base, high[net])
            spans[("high", net)].append(x + dx)
        pads += [pad.moved(dx, base) for _, pad, _, _ in island.pads]
    cas = canvas.box("met1", Rect(pads[0].x0, pads[0].y0, pads[-1].x1, pads[-1].y1))
    canvas.pin("met1", CASCODE_GATE, cas)

    # Take the mirror gate up to in, which the reference cascode drains
    x_in = tech.snap(gate_pad.cx)
    route.drop(canvas, x_in, gate_pad.cy, high[GATE])
    spans[("high", GATE)].append(x_in)
    canvas.pin("met2", GATE, Rect(x_in - 0.2, high[GATE] - route.TRACK_HEIGHT / 2,
                                  x_in + 0.2, high[GATE] + route.TRACK_HEIGHT / 2))

    # Join the mirror drains below to the cascode sources above by lanes at the sides
    left = canvas.bbox(("met1",)).x0 - LANE_FIRST
    right = canvas.bbox(("met1",)).x1 + LANE_FIRST
    for index, branch in enumerate(order):
        net = drain(branch, cascode)
        side = index % 2
        x = tech.snap(left - (index // 2) * route.LANE_PITCH if side == 0 else right + (index // 2) * route.LANE_PITCH)
        route.lane(canvas, x, [low[net], high[net]])
        spans[("low", net)].append(x)
        spans[("high", net)].append(x)
    return high
