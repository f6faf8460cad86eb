"""MOS device generators"""

import numbers

from salve import tech
from salve.draw import Canvas, Rect, cut_column, cut_row

R = tech.RULES

# S/D column: licon with its spacing to the gate on both sides
SD_INNER = R["licon.1"] + 2 * R["licon.11"]
SD_OUTER = R["licon.5a"] + R["licon.1"] + R["licon.11"]

# met1 strips and met2 buses that carry source and drain
STRIP_WIDTH = R["via.1a"] + 2 * R["via.4a"]
BUS_HEIGHT = 0.30
BUS_PITCH = 0.50
GATE_STRIP_HEIGHT = R["via.1a"] + 2 * R["via.4a"]

# gate contact row above the diffusion
BAR_GAP = R["licon.9"] - R["licon.8"]
BAR_HEIGHT = R["licon.1"] + 2 * R["licon.8"]


class DeviceError(ValueError):
    """A size that the kit or the rule deck forbids."""


# implant, well and threshold layer of each kind
LAYERS = {
    "nfet_01v8": ("nsdm", None, None),
    "pfet_01v8": ("psdm", "nwell", None),
    "pfet_01v8_lvt": ("psdm", "nwell", "lvtn"),
}


class Mos:
    """Geometry of one drawn transistor: shapes and its terminal boxes."""

    def __init__(self, kind, w, l, nf, gate):
        self.kind = kind
        self.w = w
        self.l = l
        self.nf = nf
        self.gate = gate
        self.canvas = Canvas()
        self.ports = {}
        self.diffusion = None
        self.gates = []


def check_kind(kind):
    if not isinstance(kind, str) or kind not in LAYERS:
        raise DeviceError(f"kind must be one of {', '.join(LAYERS)}, got {kind!r}")


def check_size(kind, w, l, nf, gate):
    check_kind(kind)
    device = f"sky130_fd_pr__{kind}"
    limits = tech.DEVICES[kind]
    tech.check_length(device, "w", w, limits["w_min"], limits["w_max"], DeviceError)
    tech.check_length(device, "l", l, limits["l_min"], limits["l_max"], DeviceError)
    if isinstance(nf, bool) or not isinstance(nf, numbers.Integral):
        raise DeviceError(f"{device}: nf must be a whole number of fingers, got {nf!r}")
    if nf < 1:
        raise DeviceError(f"{device}: nf = {nf} must be at least 1")
    if gate not in ("top", "bottom", "both"):
        raise DeviceError(f"{device}: gate must be 'top', 'bottom' or 'both', got {gate!r}")
    if gate == "both" and w < 0.8:
        raise DeviceError(f"{device}: w = {w} um is too narrow for gate contacts on both ends "
                          f"(the S/D buses need w >= 0.8 um)")


def _implants(canvas, kind, diffusion):
    """Draw the implant, the well and the threshold layer of kind over the diffusion."""
    implant, well, threshold = LAYERS[kind]
    canvas.box(implant, diffusion.grown(R["nsd.5a"]))
    if well:
        canvas.box(well, diffusion.grown(R["diff/tap.8"]))

    # Grow lvtn by lvtn.4b past every gate, onto the nwell's outline
    if threshold:
        canvas.box(threshold, diffusion.grown(R["lvtn.4b"]))


def _gate_row(canvas, x0, x1, y_diff_edge, sign):
    """Draw a contacted poly bar, li and met1 strip beside the diffusion edge."""
    def span(a, b):
        return tuple(sorted((y_diff_edge + sign * a, y_diff_edge + sign * b)))

    bar_lo, bar_hi = span(BAR_GAP, BAR_GAP + BAR_HEIGHT)
    canvas.box("poly", Rect(x0, bar_lo, x1, bar_hi))
    licon_lo, licon_hi = span(BAR_GAP + R["licon.8"], BAR_GAP + R["licon.8"] + R["licon.1"])

    # Contact the poly bar through npc and li
    cuts = Canvas()
    cut_row(cuts, "licon", x0, x1, licon_lo, R["licon.1"], R["licon.2"], margin=R["licon.8a"])
    canvas.extend(cuts)
    first = min(r.x0 for _, r in cuts.shapes)
    last = max(r.x1 for _, r in cuts.shapes)
    li = canvas.box("li", Rect(first - 0.1, licon_lo, last + 0.1, licon_hi))
    npc_lo, npc_hi = span(BAR_GAP + R["licon.8"] - R["licon.15"],
                          BAR_GAP + R["licon.8"] + R["licon.1"] + R["licon.15"])
    canvas.box("npc", Rect(first - R["licon.15"], npc_lo, last + R["licon.15"], npc_hi))

    # Drop mcons onto a met1 strip
    cuts = Canvas()
    cut_row(cuts, "mcon", li.x0, li.x1, licon_lo, R["ct.1"], R["ct.2"])
    canvas.extend(cuts)
    first = min(r.x0 for _, r in cuts.shapes)
    last = max(r.x1 for _, r in cuts.shapes)
    centre = (licon_lo + licon_hi) / 2
    x_lo, x_hi = first - R["m1.5"], last + R["m1.5"]
    short = R["m1.6"] / GATE_STRIP_HEIGHT - (x_hi - x_lo)
    if short > 0:
        x_lo, x_hi = x_lo - short / 2 - 0.005, x_hi + short / 2 + 0.005
    return canvas.box("met1", Rect(x_lo, centre - GATE_STRIP_HEIGHT / 2,
                                   x_hi, centre + GATE_STRIP_HEIGHT / 2))


def _contact_column(canvas, x, w):
    """Contact the source or drain column at x with licon and mcon on li; returns the met1 span (low, high)."""
    half = R["licon.1"] / 2
    column = Canvas()
    cut_column(column, "licon", 0, w, x - half, R["licon.1"], R["licon.2"], margin=R["licon.5c"])
    canvas.extend(column)
    low = min(r.y0 for _, r in column.shapes)
    high = max(r.y1 for _, r in column.shapes)
    canvas.box("li", Rect(x - half, low - 0.1, x + half, high + 0.1))
    mcons = Canvas()
    cut_column(mcons, "mcon", low, high, x - half, R["ct.1"], R["ct.2"])
    canvas.extend(mcons)
    return min(r.y0 for _, r in mcons.shapes) - R["m1.5"], max(r.y1 for _, r in mcons.shapes) + R["m1.5"]


def mos(kind, w, l, nf=1, gate="top", source_first=True):
    """Draw an nfet_01v8, pfet_01v8 or pfet_01v8_lvt with nf fingers of width w and length l.

    Columns of source and drain alternate, starting with the source. Each has
    a met1 strip; the strips of each terminal are tied by a met2 bus beyond
    the diffusion edge away from the gate row (inside the diffusion when
    gate="both").
    """
    check_size(kind, w, l, nf, gate)
    dev = Mos(kind, w, l, nf, gate)
    canvas = dev.canvas
    w = tech.snap(w)
    l = tech.snap(l)

    # Draw the diffusion and the gates
    pitch = l + SD_INNER
    length = 2 * SD_OUTER + nf * l + (nf - 1) * SD_INNER
    dev.diffusion = canvas.box("diff", Rect(0, 0, length, w))
    sd_centres = []
    for finger in range(nf):
        gx = SD_OUTER + finger * pitch
        dev.gates.append(Rect(gx, 0, gx + l, w))
    sd_centres.append(SD_OUTER - R["licon.11"] - R["licon.1"] / 2)
    for finger in range(nf):
        sd_centres.append(dev.gates[finger].x1 + R["licon.11"] + R["licon.1"] / 2)

    # Add the implant and the well
    _implants(canvas, kind, dev.diffusion)

    # Contact every source and drain column
    strips = [(x, *_contact_column(canvas, x, w)) for x in sd_centres]

    # Run the gate poly to its contact rows
    top = gate in ("top", "bottom", "both")
    bottom = gate == "both"
    bar_x0 = min(dev.gates[0].x0, dev.gates[0].cx - 0.185)
    bar_x1 = max(dev.gates[-1].x1, dev.gates[-1].cx + 0.185)
    y_lo = -BAR_GAP if bottom else -R["poly.8"]
    y_hi = w + BAR_GAP if top else w + R["poly.8"]
    for g in dev.gates:
        canvas.box("poly", Rect(g.x0, y_lo, g.x1, y_hi))
    gate_strips = []
    if top:
        gate_strips.append(_gate_row(canvas, bar_x0, bar_x1, w, +1))
    if bottom:
        gate_strips.append(_gate_row(canvas, bar_x0, bar_x1, 0, -1))
    dev.ports["g"] = gate_strips[0]
    if len(gate_strips) > 1:
        dev.ports["g2"] = gate_strips[1]

    # Gather drains on the nearer bus and sources beyond it
    if gate == "both":
        y_drain = w / 2 + BUS_PITCH / 2
        y_source = w / 2 - BUS_PITCH / 2
    else:
        y_drain = -0.45
        y_source = y_drain - BUS_PITCH
    y_drain, y_source = tech.snap(y_drain), tech.snap(y_source)
    buses = {"s": [], "d": []}
    for index, (x, m_low, m_high) in enumerate(strips):
        terminal = "s" if (index % 2 == 0) == source_first else "d"
        y_bus = y_source if terminal == "s" else y_drain
        via_low = y_bus - R["via.1a"] / 2
        low = min(m_low, via_low - R["via.5a"])
        high = max(m_high, via_low + R["via.1a"] + R["via.5a"])
        canvas.box("met1", Rect(x - STRIP_WIDTH / 2, low, x + STRIP_WIDTH / 2, high))
        canvas.box("via", Rect(x - R["via.1a"] / 2, via_low, x + R["via.1a"] / 2, via_low + R["via.1a"]))
        buses[terminal].append(x)
    for terminal, xs in buses.items():
        y_bus = y_source if terminal == "s" else y_drain
        dev.ports[terminal] = canvas.box("met2", Rect(
            min(xs) - R["via.1a"] / 2 - R["m2.5"], y_bus - BUS_HEIGHT / 2,
            max(xs) + R["via.1a"] / 2 + R["m2.5"], y_bus + BUS_HEIGHT / 2))

    # Mirror a bottom-gate device so that its buses sit above
    if gate == "bottom":
        mirrored = Canvas()
        mirrored.extend(canvas, mirror_y=True)
        mirrored.shapes = [(layer, rect.moved(0, w)) for layer, rect in mirrored.shapes]
        dev.canvas = mirrored
        dev.ports = {k: r.mirrored_y().moved(0, w) for k, r in dev.ports.items()}
        dev.gates = [r.mirrored_y().moved(0, w) for r in dev.gates]
        dev.diffusion = dev.diffusion.mirrored_y().moved(0, w)
    return dev


def nfet(w, l=0.15, nf=1, gate="top", source_first=True):
    return mos("nfet_01v8", w, l, nf, gate, source_first)


def pfet(w, l=0.15, nf=1, gate="top", source_first=True):
    return mos("pfet_01v8", w, l, nf, gate, source_first)


def pfet_lvt(w, l=0.35, nf=1, gate="top", source_first=True):
    return mos("pfet_01v8_lvt", w, l, nf, gate, source_first)


def standalone(dev, name):
    """A cell of the device alone, with its terminals labelled on metal."""
    canvas = Canvas()
    canvas.extend(dev.canvas)
    for terminal in ("d", "g", "s"):
        rect = dev.ports[terminal]
        metal = "met1" if terminal == "g" else "met2"
        canvas.pin(metal, terminal, rect)
    return canvas


class Row:
    """Geometry of one diffusion of fingers: shapes, column strips and gate pads."""

    def __init__(self, kind, w, l):
        self.kind = kind
        self.w = w
        self.l = l
        self.canvas = Canvas()
        self.diffusion = None
        self.columns = []       # (centre x, net)
        self.strips = []        # met1 over each column, inside the diffusion
        self.gates = []         # (gate rect, net)
        self.pads = []          # (net, met1 pad, first finger, last finger)


# poly of a bar that holds one licon with its enclosure along the bar
BAR_MIN = R["licon.1"] + 2 * R["licon.8a"]


def _runs(gates):
    """(net, first, last) of each run of neighbouring fingers on one gate net."""
    runs = []
    for index, net in enumerate(gates):
        if runs and runs[-1][0] == net:
            runs[-1][2] = index
        else:
            runs.append([net, index, index])
    return [tuple(run) for run in runs]


def unit_nets(source, units, dummies):
    """(columns, gates) of a row of two-finger units about their drains, sources shared, dummies at both ends.

    units lists the (drain, gate) nets of each unit; the dummy fingers have
    gate, source and drain on source.
    """
    columns = [source] * (dummies + 1)
    gates = [source] * dummies
    for drain, gate in units:
        columns += [drain, source]
        gates += [gate, gate]
    return columns + [source] * dummies, gates + [source] * dummies


def row(kind, w, l, columns, gates, x0=0.0):
    """Draw fingers on one diffusion with the gate contacts above it.

    columns names the net of each source or drain column, left to right, and
    gates the gate net of each finger between them. Neighbouring fingers on
    one gate net share a contacted poly bar; each bar has its own met1 pad.
    A bar too short for a licon grows outwards at the ends of the row only.
    """
    if isinstance(columns, str) or isinstance(gates, str):
        raise DeviceError("row: columns and gates must be lists of net names")
    nf = len(gates)
    check_size(kind, w, l, max(nf, 1), "top")
    if nf < 1 or len(columns) != nf + 1:
        raise DeviceError(f"row: {nf} fingers need {nf + 1} columns, got {len(columns)}")
    for net in list(columns) + list(gates):
        if not isinstance(net, str) or not net:
            raise DeviceError(f"row: every column and gate needs a net name, got {net!r}")
    out = Row(kind, w, l)
    canvas = out.canvas
    w = tech.snap(w)
    l = tech.snap(l)

    # Draw the diffusion, its implants and well
    length = 2 * SD_OUTER + nf * l + (nf - 1) * SD_INNER
    out.diffusion = canvas.box("diff", Rect(x0, 0, x0 + length, w))
    _implants(canvas, kind, out.diffusion)

    # Place the fingers and their columns
    pitch = l + SD_INNER
    for finger, net in enumerate(gates):
        gx = x0 + SD_OUTER + finger * pitch
        out.gates.append((Rect(gx, 0, gx + l, w), net))
    xs = [x0 + SD_OUTER - R["licon.11"] - R["licon.1"] / 2]
    xs += [gate.x1 + R["licon.11"] + R["licon.1"] / 2 for gate, _ in out.gates]
    for x, net in zip(xs, columns):
        low, high = _contact_column(canvas, x, w)
        out.columns.append((tech.snap(x), net))
        out.strips.append(canvas.box("met1", Rect(x - STRIP_WIDTH / 2, low, x + STRIP_WIDTH / 2, high)))

    # Contact each run of fingers on one bar
    runs = _runs(gates)
    y_top = w + BAR_GAP + BAR_HEIGHT
    npc = None
    for index, (net, first, last) in enumerate(runs):
        bar_x0, bar_x1 = out.gates[first][0].x0, out.gates[last][0].x1
        short = BAR_MIN - (bar_x1 - bar_x0)
        if short > 1e-9:
            if index == 0 and len(runs) > 1:
                bar_x0 -= short
            elif index == len(runs) - 1 and len(runs) > 1:
                bar_x1 += short
            elif len(runs) == 1:
                bar_x0, bar_x1 = bar_x0 - short / 2, bar_x1 + short / 2
            else:
                raise DeviceError(f"row: the {last - first + 1} finger(s) on {net} at finger {first} are too "
                                  f"short for a gate contact (l = {l} um)")
        for gate, _ in out.gates[first:last + 1]:
            canvas.box("poly", Rect(gate.x0, -R["poly.8"], gate.x1, y_top))
        mark = len(canvas.shapes)
        pad = _gate_row(canvas, tech.snap(bar_x0), tech.snap(bar_x1), w, +1)
        out.pads.append((net, pad, first, last))
        for layer, rect in canvas.shapes[mark:]:
            if layer == "npc":
                npc = rect if npc is None else npc.union(rect)

    # Join the npc of neighbouring bars, whose gaps would break npc spacing
    canvas.box("npc", npc)
    return out
