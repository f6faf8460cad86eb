"""Common-centroid placement"""

import numbers
import re
from dataclasses import dataclass

DUMMY = "dummy"
GROUP_NAME = re.compile(r"^[a-z][a-z0-9]*$")


@dataclass(frozen=True)
class Slot:
    row: int
    col: int
    group: str          # DUMMY for a slot that no group takes
    half: int           # 1 or 2; 2 is the mirrored half of a split group


def whole(what, error, name, value, low):
    """Refuse, with error, a value that is not a whole number of at least low."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise error(f"{what}: {name} must be a whole number, got {value!r}")
    if value < low:
        raise error(f"{what}: {name} = {value} must be at least {low}")


def _check_groups(what, error, groups, split, reserved):
    if not isinstance(groups, dict) or not groups:
        raise error(f"{what}: groups must be a non-empty dict of name to unit count, got {groups!r}")
    for name, count in groups.items():
        if not isinstance(name, str) or not GROUP_NAME.match(name) or name in reserved:
            raise error(f"{what}: group name {name!r} must be lower-case letters and digits, "
                        f"starting with a letter, and not {' or '.join(map(repr, reserved))}")
        whole(what, error, f"the count of group {name}", count, 1)
    unknown = [name for name in split if name not in groups]
    if unknown:
        raise error(f"{what}: split names {', '.join(map(repr, unknown))}, which is no group")
    for name in split:
        if groups[name] % 2:
            raise error(f"{what}: group {name} has {groups[name]} units, and its two "
                        f"anti-parallel halves need an even count")


def place(rows, cols, groups, split=(), what="place", error=ValueError, reserved=(DUMMY,)):
    """Assign the slots of rows x cols to groups about the centre.

    Each slot is paired with its mirror through the centre, so every group's
    centroid falls on the centre. A group with an odd count takes the middle
    slot, which exists only when rows and cols are both odd. A split group
    puts the first slot of each pair in half 1 and its mirror in half 2.
    Pairs are handed out in proportion to what each group still needs, so
    the groups interleave, and pairs left over become DUMMY. Refusals name
    what is placed and raise error.
    """
    whole(what, error, "rows", rows, 1)
    whole(what, error, "cols", cols, 1)
    if isinstance(split, str) or not isinstance(split, (list, tuple, set)) \
            or not all(isinstance(name, str) for name in split):
        raise error(f"{what}: split must be a list of group names, got {split!r}")
    split = tuple(split)
    _check_groups(what, error, groups, split, reserved)
    cells = rows * cols
    pairs = cells // 2
    middle = cells % 2 == 1
    odd = [name for name, count in groups.items() if count % 2]
    if len(odd) > 1 or (odd and not middle):
        room = "one" if middle else "none"
        raise error(f"{what}: groups {', '.join(odd)} have odd counts, but a {rows} x {cols} "
                    f"array has {room} middle unit to keep their centroids centred")
    wanted = {name: count // 2 for name, count in groups.items()}
    if sum(wanted.values()) > pairs or sum(groups.values()) > cells:
        raise error(f"{what}: {sum(groups.values())} units do not fit in {rows} x {cols}")
    wanted[DUMMY] = pairs - sum(wanted.values())

    # Hand out the pairs in proportion, so that the groups interleave
    left = dict(wanted)
    slots = {}
    for index in range(pairs):
        name = max((name for name in left if left[name]), key=lambda name: left[name] / wanted[name])
        left[name] -= 1
        mirror = cells - 1 - index
        slots[index] = Slot(index // cols, index % cols, name, 1)
        slots[mirror] = Slot(mirror // cols, mirror % cols, name, 2 if name in split else 1)
    if middle:
        index = pairs
        slots[index] = Slot(index // cols, index % cols, odd[0] if odd else DUMMY, 1)
    return [slots[index] for index in range(cells)]
