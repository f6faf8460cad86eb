"""CMOS switch with its gate drivers"""

from salve import devices, guardring, route, tech
from salve.draw import Canvas, Rect

R = tech.RULES

SMALL = ((0.42, 1), (0.84, 1))

# inv1 and the pass gate as balanced in ngspice for tgate_np, whose inv0 is 0.84 / 1.68
SPLIT = ((0.65, 1), (0.84, 2))
DELAY = ((0.42, 1), (0.84, 1))
MARGIN = 0.3            # device outline to ring inner edge
LANE = 0.45             # device outline to the centre of its output met3
COLUMN_GAP = 0.65       # output met3 centre to the next column
GATE_TIE = 0.3          # pass gate: offset of each gate tie from the centre
M2_WIDTH = R["via.1a"] + 2 * R["m2.4"]
M3_WIDTH = R["via2.1a"] + 2 * R["m3.4"]
TRACK_HEIGHT = R["via.1a"] + 2 * R["via.4a"]
TRACK_PITCH = 0.5
CHANNEL = 1.04          # ring met1 to ring met1 across the track channel


class SwitchError(ValueError):
    """A switch that cannot be drawn."""


def _met2_vertical(canvas, x, y0, y1):
    """A met2 wire from a via at y0 to a via at y1."""
    lo, hi = sorted((y0, y1))
    ext = R["via.1a"] / 2 + R["m2.5"]
    return canvas.box("met2", Rect(x - M2_WIDTH / 2, lo - ext, x + M2_WIDTH / 2, hi + ext))


def _met3_vertical(canvas, x, y0, y1):
    lo, hi = sorted((y0, y1))
    ext = R["via2.1a"] / 2 + R["via2.5"]
    return canvas.box("met3", Rect(x - M3_WIDTH / 2, lo - ext, x + M3_WIDTH / 2, hi + ext))


def _stack(canvas, x, y):
    """via2 over via1 on a met2 pad, from a met3 wire down to a met1 track."""
    route.via2(canvas, x, y)
    route.via1(canvas, x, y)
    half_x = R["via2.1a"] / 2 + R["via2.5"]
    half_y = R["via2.1a"] / 2 + R["via2.4"] + 0.01
    canvas.box("met2", Rect(x - half_x, y - half_y, x + half_x, y + half_y))


def _bus_stub(canvas, bus, x):
    """Extend a met2 bus sideways to x and drop a via2 there."""
    reach = R["via2.1a"] / 2 + R["via2.5"]
    canvas.box("met2", Rect(min(bus.x0, x - reach), bus.y0, max(bus.x1, x + reach), bus.y1))
    route.via2(canvas, x, bus.cy)


def _join_on_lane(canvas, n_bus, p_bus, x):
    """Join an nmos bus and a pmos bus by a met3 wire at x."""
    _bus_stub(canvas, n_bus, x)
    _bus_stub(canvas, p_bus, x)
    return _met3_vertical(canvas, x, n_bus.cy, p_bus.cy)


def _place(dev, canvas, dx, dy):
    canvas.extend(dev.canvas, dx, dy)
    return {name: rect.moved(dx, dy) for name, rect in dev.ports.items()}, dev.canvas.bbox().moved(dx, dy)


def _check_pair(name, pair):
    try:
        w, nf = pair
    except (TypeError, ValueError):
        raise SwitchError(f"tgate: {name} must be a (w, nf) pair, got {pair!r}") from None
    return w, nf


def tgate(switch_n, switch_p=None, drive_n=((1.0, 1), (2.0, 1)), drive_p=((1.0, 1), (2.0, 1)),
          l=0.15, small=SMALL, invert=SPLIT, delay=DELAY):
    """Draw a switch from a to b, with en buffered and both gates driven from vdd.

    switch_n and switch_p are (w per finger, fingers); switch_p None gives the
    n-only switch. drive_n and drive_p are the n and p halves of each gate
    driver. Nets: en -> inv0 -> enb -> drv_n -> gn. In the n+p form the p
    gate takes one more inversion, enb -> inv1 -> enbb -> drv_p -> gp, and an
    always-on pass gate (delay) in enb -> enbd -> drv_n matches its delay so
    that both gates move together.
    """
    _check_pair("switch_n", switch_n)
    if switch_p is not None:
        _check_pair("switch_p", switch_p)
    for name, pair in (("drive_n", drive_n), ("drive_p", drive_p), ("small", small),
                       ("invert", invert), ("delay", delay)):
        try:
            (_check_pair(name, pair[0]), _check_pair(name, pair[1]))
        except (TypeError, IndexError):
            raise SwitchError(f"tgate: {name} must be ((w, nf), (w, nf)), got {pair!r}") from None

    # List the columns: (name, kind, sizes, input net, output net)
    columns = [("inv0", "inverter", small, "en", "enb")]
    if switch_p is not None:
        columns.append(("inv1", "inverter", invert, "enb", "enbb"))
        columns.append(("tg", "pass", delay, "enb", "enbd"))
        columns.append(("drv_n", "inverter", drive_n, "enbd", "gn"))
        columns.append(("drv_p", "inverter", drive_p, "enbb", "gp"))
    else:
        columns.append(("drv_n", "inverter", drive_n, "enb", "gn"))
    built = []
    for name, kind, (n_size, p_size), net_in, net_out in columns:
        nmos = devices.nfet(n_size[0], l, n_size[1], gate="top")
        pmos = devices.pfet(p_size[0], l, p_size[1], gate="bottom")
        built.append((name, kind, nmos, pmos, net_in, net_out))
    sw_n = devices.nfet(switch_n[0], l, switch_n[1], gate="top")
    sw_p = devices.pfet(switch_p[0], l, switch_p[1], gate="bottom") if switch_p else None

    canvas = Canvas()

    # Place the nmos row with its diffusion bottoms on y = 0
    x = 0.0
    placed = []
    for name, kind, nmos, pmos, net_in, net_out in built:
        width = max(nmos.canvas.bbox().width, pmos.canvas.bbox().width)

        # Give a pass gate an input lane of its own at the left
        in_lane = None
        if kind == "pass":
            in_lane = tech.snap(x)
            x = x + LANE + GATE_TIE
        centre = x + width / 2
        n_ports, n_box = _place(nmos, canvas, tech.snap(centre - nmos.diffusion.cx), 0)
        placed.append({"name": name, "kind": kind, "centre": tech.snap(centre), "n": n_ports,
                       "n_box": n_box, "pmos": pmos, "in": net_in, "out": net_out,
                       "in_lane": in_lane, "lane": tech.snap(x + width + LANE)})
        x = x + width + LANE + COLUMN_GAP
    sw_width = max(sw_n.canvas.bbox().width, sw_p.canvas.bbox().width if sw_p else 0)
    sw_centre = tech.snap(x + sw_width / 2)
    sw_n_ports, sw_n_box = _place(sw_n, canvas, tech.snap(sw_centre - sw_n.diffusion.cx), 0)
    n_boxes = [p["n_box"] for p in placed] + [sw_n_box]
    n_outline = n_boxes[0]
    for box in n_boxes[1:]:
        n_outline = n_outline.union(box)

    # Ring the nmos row with p-tap, leaving the track channel above
    left = n_outline.x0 - MARGIN
    right = max(n_outline.x1, x + sw_width) + MARGIN
    inner_p = Rect(left, n_outline.y0 - MARGIN, right, n_outline.y1 + MARGIN)
    ring_p = guardring.draw(canvas, inner_p, "p")
    met1_top_p = ring_p[1].y1
    track_1 = tech.snap(met1_top_p + R["m1.2"] + TRACK_HEIGHT / 2)
    track_2 = tech.snap(track_1 + TRACK_PITCH)
    met1_bottom_n = met1_top_p + CHANNEL
    inner_n_y0 = met1_bottom_n + guardring.MET1_WIDTH + (guardring.TAP_WIDTH - guardring.LI_WIDTH) / 2

    # Place the pmos row with its diffusion tops aligned, one margin above the ring
    p_devices = [(p["pmos"], p["centre"]) for p in placed]
    if sw_p:
        p_devices.append((sw_p, sw_centre))
    drop = max(dev.diffusion.y1 - dev.canvas.bbox().y0 for dev, _ in p_devices)
    top = tech.snap(inner_n_y0 + MARGIN + drop)
    p_boxes = []
    for index, (dev, centre) in enumerate(p_devices):
        ports, box = _place(dev, canvas, tech.snap(centre - dev.diffusion.cx), top - dev.diffusion.y1)
        p_boxes.append(box)
        if index < len(placed):
            placed[index]["p"] = ports
        else:
            sw_p_ports = ports
    p_outline = p_boxes[0]
    for box in p_boxes[1:]:
        p_outline = p_outline.union(box)
    inner_n = Rect(left, inner_n_y0, right, p_outline.y1 + MARGIN)
    ring_n = guardring.draw(canvas, inner_n, "n")

    # Tie inverter sources to their rings
    for column in placed:
        if column["kind"] != "inverter":
            continue
        for row, ring_side in (("n", ring_p[0]), ("p", ring_n[1])):
            bus = column[row]["s"]
            _met2_vertical(canvas, bus.cx, bus.cy, ring_side.cy)
            route.via1(canvas, bus.cx, ring_side.cy)

    # Join each inverter's gates by one met2 wire
    net_x = {}
    for column in placed:
        n_gate, p_gate = column["n"]["g"], column["p"]["g"]
        if column["kind"] == "pass":
            continue
        x_in = column["centre"]
        wire = _met2_vertical(canvas, x_in, n_gate.cy, p_gate.cy)
        route.via1(canvas, x_in, n_gate.cy)
        route.via1(canvas, x_in, p_gate.cy)
        column["wire"] = wire
        net_x.setdefault(column["in"], []).append(("wire", x_in))

    # Tie the pass gate's gates to the far rings and join its sources on the input lane
    for column in placed:
        if column["kind"] != "pass":
            continue
        n_gate, p_gate = column["n"]["g"], column["p"]["g"]
        for gate, x_tie, ring_side in ((n_gate, column["centre"] - GATE_TIE, ring_n[0]),
                                       (p_gate, column["centre"] + GATE_TIE, ring_p[1])):
            reach = R["via.1a"] / 2 + R["via.5a"]
            canvas.box("met1", Rect(min(gate.x0, x_tie - reach), gate.y0, max(gate.x1, x_tie + reach), gate.y1))
            _met2_vertical(canvas, x_tie, gate.cy, ring_side.cy)
            route.via1(canvas, x_tie, gate.cy)
            route.via1(canvas, x_tie, ring_side.cy)
        _join_on_lane(canvas, column["n"]["s"], column["p"]["s"], column["in_lane"])
        net_x.setdefault(column["in"], []).append(("lane", column["in_lane"]))

    # Join the drains by met3 in the lane beside each column
    for column in placed:
        _join_on_lane(canvas, column["n"]["d"], column["p"]["d"], column["lane"])
        net_x.setdefault(column["out"], []).append(("lane", column["lane"]))

    # Bring the switch gates to the tracks on met2
    route.via1(canvas, sw_centre, sw_n_ports["g"].cy)
    _met2_vertical(canvas, sw_centre, sw_n_ports["g"].cy, track_1)
    net_x["gn"].append(("wire", sw_centre))
    if sw_p:
        route.via1(canvas, sw_centre, sw_p_ports["g"].cy)
        _met2_vertical(canvas, sw_centre, sw_p_ports["g"].cy, track_2)
        net_x["gp"].append(("wire", sw_centre))

    # Run the channel tracks
    tracks = {"enb": track_1, "enbd": track_1, "gn": track_1, "enbb": track_2, "gp": track_2}
    for net, taps in net_x.items():
        if net == "en":
            continue
        y = tracks[net]
        xs = [x for _, x in taps]
        reach = R["via.1a"] / 2 + R["via.5a"] + 0.1
        canvas.box("met1", Rect(min(xs) - reach, y - TRACK_HEIGHT / 2, max(xs) + reach, y + TRACK_HEIGHT / 2))
        for kind, x in taps:
            if kind == "lane":
                _stack(canvas, x, y)
            else:
                route.via1(canvas, x, y)

    # Take the switch terminals out past the right side of the rings
    x_a = tech.snap(inner_p.x1 + guardring.TAP_WIDTH + 0.9)
    x_b = tech.snap(x_a + 0.9)
    if sw_p:
        wire_a = _join_on_lane(canvas, sw_n_ports["s"], sw_p_ports["s"], x_a)
        wire_b = _join_on_lane(canvas, sw_n_ports["d"], sw_p_ports["d"], x_b)
        canvas.pin("met3", "a", Rect(wire_a.x0, track_1 - 0.3, wire_a.x1, track_1 + 0.3))
        canvas.pin("met3", "b", Rect(wire_b.x0, track_1 - 0.3, wire_b.x1, track_1 + 0.3))
    else:
        for name, bus, end in (("a", sw_n_ports["s"], x_a), ("b", sw_n_ports["d"], x_b)):
            stub = canvas.box("met2", Rect(bus.x0, bus.y0, end + 0.2, bus.y1))
            canvas.pin("met2", name, Rect(end - 0.2, stub.y0, end + 0.2, stub.y1))

    # Label the ports
    first = placed[0]["wire"]
    canvas.pin("met2", "en", Rect(first.x0, track_1 - 0.2, first.x1, track_1 + 0.2))
    canvas.pin("met1", "vss", ring_p[0])
    canvas.pin("met1", "vdd", ring_n[1])
    return canvas
