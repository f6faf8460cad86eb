"""Unit MIM-capacitor array"""

import numbers
import re
from dataclasses import dataclass

from salve import capacitor, guardring, tech
from salve.draw import Canvas, Rect

R = tech.RULES

DUMMY = "dummy"
RING = "vss"
GROUP_NAME = re.compile(r"^[a-z][a-z0-9]*$")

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


def _whole(name, value, low):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ArrayError(f"mimarray: {name} must be a whole number, got {value!r}")
    if value < low:
        raise ArrayError(f"mimarray: {name} = {value} must be at least {low}")


def _check_groups(groups, split):
    if not isinstance(groups, dict) or not groups:
        raise ArrayError(f"mimarray: groups must be a non-empty dict of name to unit count, got {groups!r}")
    for name, count in groups.items():
        if not isinstance(name, str) or not GROUP_NAME.match(name) or name in (DUMMY, RING):
            raise ArrayError(f"mimarray: group name {name!r} must be lower-case letters and digits, "
                             f"starting with a letter, and not {DUMMY!r} or {RING!r}")
        _whole(f"the count of group {name}", count, 1)
    unknown = [name for name in split if name not in groups]
    if unknown:
        raise ArrayError(f"mimarray: split names {', '.join(map(repr, unknown))}, which is no group")
    for name in split:
        if groups[name] % 2:
            raise ArrayError(f"mimarray: group {name} has {groups[name]} units, and its two "
                             f"anti-parallel halves need an even count")


def place(rows, cols, groups, split=()):
    """Assign the units of the active rows x cols to groups about the centre.

    Each unit is paired with its mirror through the centre, so every group's
    centroid falls on the centre. A group with an odd count takes the middle
    unit, which exists only when rows and cols are both odd. A split group
    puts the first unit of each pair in half 1 and its mirror in half 2.
    Pairs left over become dummies, spread among the groups.
    """
    _whole("rows", rows, 1)
    _whole("cols", cols, 1)
    if isinstance(split, str) or not isinstance(split, (list, tuple, set)) \
            or not all(isinstance(name, str) for name in split):
        raise ArrayError(f"mimarray: split must be a list of group names, got {split!r}")
    split = tuple(split)
    _check_groups(groups, split)
    cells = rows * cols
    pairs = cells // 2
    middle = cells % 2 == 1
    odd = [name for name, count in groups.items() if count % 2]
    if len(odd) > 1 or (odd and not middle):
        room = "one" if middle else "none"
        raise ArrayError(f"mimarray: groups {', '.join(odd)} have odd counts, but a {rows} x {cols} "
                         f"array has {room} middle unit to keep their centroids centred")
    wanted = {name: count // 2 for name, count in groups.items()}
    if sum(wanted.values()) > pairs or sum(groups.values()) > cells:
        raise ArrayError(f"mimarray: {sum(groups.values())} units do not fit in {rows} x {cols}")
    wanted[DUMMY] = pairs - sum(wanted.values())

    # Hand out the pairs in proportion, so that the groups interleave
    left = dict(wanted)
    units = {}
    for index in range(pairs):
        name = max((name for name in left if left[name]), key=lambda name: left[name] / wanted[name])
        left[name] -= 1
        mirror = cells - 1 - index
        units[index] = Unit(index // cols, index % cols, name, 1)
        units[mirror] = Unit(mirror // cols, mirror % cols, name, 2 if name in split else 1)
    if middle:
        index = pairs
        units[index] = Unit(index // cols, index % cols, odd[0] if odd else DUMMY, 1)
    return [units[index] for index in range(cells)]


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
