"""Unit MIM-capacitor array"""

from dataclasses import dataclass

from salve import capacitor, centroid, guardring, tech
from salve.draw import Canvas, Rect

R = tech.RULES

DUMMY = centroid.DUMMY
RING = "vss"

# capm to capm between rows: bottom plates (capm grown by capm.3) keep capm.2b
ROW_GAP = 1.5

# stubs of each unit, centred this far above and below the middle of its capm
STUB_HEIGHT = 0.6
STUB_OFFSET = 0.6

# channel right of each column, from the capm edge: the met3 island of the
# top plate keeps capm.2b from the bottom plate, and the last via landing
# keeps capm.11 from the next column's capm
ISLAND = tech.snap(R["capm.3"] + R["capm.2b"] + 0.02)
LANDING = R["via3.1"] / 2 + R["via3.5"]
EXTENSION = tech.snap(ISLAND + 2 * LANDING + R["m4.3"] + 0.005)
TRACK_WIDTH = 0.6
TRACK_PITCH = 1.0
FIRST_TRACK = EXTENSION + R["m4.5ab"]

# net buses above the array
BUS_GAP = 1.4
BUS_HEIGHT = 0.6
BUS_PITCH = 1.0
RING_MARGIN = 0.5


class ArrayError(ValueError):
    """An array that cannot be drawn or cannot be common-centroid."""


@dataclass(frozen=True)
class Unit:
    row: int
    col: int
    group: str          # DUMMY for a dummy unit
    half: int           # 1 or 2; 2 is the anti-parallel half of a split group

    def nets(self):
        """The nets of the top plate (capm) and of the bottom plate (met3)."""
        if self.group == DUMMY:
            return DUMMY, DUMMY
        top, bot = f"{self.group}_top", f"{self.group}_bot"
        return (top, bot) if self.half == 1 else (bot, top)


def place(rows, cols, groups, split=()):
    """The units of the active rows x cols, each group's centroid on the centre (see centroid.place)."""
    slots = centroid.place(rows, cols, groups, split, "mimarray", ArrayError, reserved=(DUMMY, RING))
    return [Unit(slot.row, slot.col, slot.group, slot.half) for slot in slots]


def channel_gap(tracks):
    """capm to capm across a channel of this many tracks."""
    last_landing = FIRST_TRACK + (tracks - 1) * TRACK_PITCH + TRACK_WIDTH / 2 + LANDING
    return tech.snap(last_landing + R["capm.11"] + 0.01)


def _via3(canvas, x, y):
    half = R["via3.1"] / 2
    canvas.box("via3", Rect(x - half, y - half, x + half, y + half))


class MimArray:
    """A drawn array: its shapes, its units and where they are."""

    def __init__(self, w, l, units, groups):
        self.w = w
        self.l = l
        self.units = units
        self.groups = groups
        self.canvas = Canvas()

    def write(self, layout, cell):
        self.canvas.write(layout, cell)


def ring_units(rows, cols, active):
    """The active units shifted inside a ring of dummy units."""
    units = [Unit(unit.row + 1, unit.col + 1, unit.group, unit.half) for unit in active]
    for row in range(rows + 2):
        for col in range(cols + 2):
            if row in (0, rows + 1) or col in (0, cols + 1):
                units.append(Unit(row, col, DUMMY, 1))
    return sorted(units, key=lambda unit: (unit.row, unit.col))


def draw(w, l, units, groups):
    """Draw units (with their ring) of w by l capm, routed to one bus per net."""
    capacitor.check_size(w, l)
    array = MimArray(tech.snap(w), tech.snap(l), units, groups)
    canvas = array.canvas
    w, l = array.w, array.l
    rows = max(unit.row for unit in units) + 1
    cols = max(unit.col for unit in units) + 1

    # Size each column's channel by the groups of its units, with a dummy
    # track beside every plate track so that both plates of a group see the
    # same neighbours and no track of one group runs beside another's. The
    # group order turns round from one channel to the next.
    column_nets = []
    for col in range(cols):
        used = {unit.group for unit in units if unit.col == col}
        tracks = [DUMMY]
        for group in (list(groups) if col % 2 else list(groups)[::-1]):
            if group in used:
                tracks += [f"{group}_top", f"{group}_bot", DUMMY]
        column_nets.append(tracks)

    # Widen the channels in mirrored pairs, so that the columns lie symmetric about the centre
    xs = [0.0]
    for col in range(cols - 1):
        gap = max(channel_gap(len(column_nets[col])), channel_gap(len(column_nets[cols - 2 - col])))
        xs.append(tech.snap(xs[-1] + w + gap))
    ys = [tech.snap(row * (l + ROW_GAP)) for row in range(rows)]

    def track_centre(col, index):
        return tech.snap(xs[col] + w + FIRST_TRACK + index * TRACK_PITCH + TRACK_WIDTH / 2)

    def track_x(col, net):
        """The first track of net in the channel right of col."""
        return track_centre(col, column_nets[col].index(net))

    # Draw each unit with its stubs into the channel on its right
    low = tech.snap(l / 2 - STUB_OFFSET)
    high = tech.snap(l / 2 + STUB_OFFSET)
    half_stub = STUB_HEIGHT / 2
    cell = capacitor.mim(w, l)
    plate_edge = cell.ports["top"].x0
    for unit in units:
        x0, y0 = xs[unit.col], ys[unit.row]
        canvas.extend(cell.canvas, x0, y0)
        top, bot = unit.nets()

        # Run the bottom plate out on met3
        x_bot = track_x(unit.col, bot)
        canvas.box("met3", Rect(x0 + w, y0 + low - half_stub, x_bot + LANDING, y0 + low + half_stub))
        _via3(canvas, x_bot, y0 + low)

        # Bring the top plate out on met4, then under the tracks on a met3 island
        x_top = track_x(unit.col, top)
        canvas.box("met4", Rect(x0 + plate_edge, y0 + high - half_stub, x0 + w + EXTENSION,
                                y0 + high + half_stub))
        x_down = x0 + w + ISLAND + LANDING
        _via3(canvas, x_down, y0 + high)
        canvas.box("met3", Rect(x0 + w + ISLAND, y0 + high - half_stub, x_top + LANDING,
                                y0 + high + half_stub))
        _via3(canvas, x_top, y0 + high)

    # Join each net's tracks on its bus above the array, a dummy bus between groups
    bus_nets = [DUMMY]
    for group in groups:
        bus_nets += [f"{group}_top", f"{group}_bot", DUMMY]
    bus_base = ys[-1] + l + BUS_GAP
    track_low = ys[0] + low - half_stub
    tracks = [(net, track_centre(col, index)) for col in range(cols) for index, net in enumerate(column_nets[col])]
    buses = []
    for index, net in enumerate(bus_nets):
        bus_y = tech.snap(bus_base + index * BUS_PITCH + BUS_HEIGHT / 2)
        centres = [x for name, x in tracks if name == net]
        for x in centres:
            _via3(canvas, x, bus_y)
        buses.append((net, bus_y, canvas.box("met3", Rect(
            min(centres) - TRACK_WIDTH / 2, bus_y - BUS_HEIGHT / 2,
            max(centres) + TRACK_WIDTH / 2, bus_y + BUS_HEIGHT / 2))))
    for net, x in tracks:
        top = max(bus_y for name, bus_y, _ in buses if name == net)
        canvas.box("met4", Rect(x - TRACK_WIDTH / 2, track_low, x + TRACK_WIDTH / 2, top + BUS_HEIGHT / 2))
    for net in dict.fromkeys(bus_nets):
        canvas.pin("met3", net, next(bus for name, _, bus in buses if name == net))

    # Surround the array with a p-tap ring
    inner = canvas.bbox().grown(RING_MARGIN)
    sides = guardring.draw(canvas, inner, "p")
    canvas.pin("met1", RING, sides[0])
    return array


def mimarray(w, l, rows, cols, groups, split=()):
    """A common-centroid array of w by l um units inside a ring of dummy units.

    groups maps each group name to its unit count in the rows x cols active
    area; the groups in split are drawn as two anti-parallel halves. The ports
    are NAME_top and NAME_bot of each group (in a split group, NAME_top holds
    the top plates of half 1 and the bottom plates of half 2), dummy, which ties
    both plates of every dummy unit, and vss, the ring.
    """
    capacitor.check_size(w, l)
    active = place(rows, cols, groups, split)
    return draw(w, l, ring_units(rows, cols, active), dict(groups))
