"""Current mirror tests"""

import math

import klayout.db as kdb
import pytest

from salve import devices, mirror, tech
from salve.cells import CELLS
from test_ccpair import centroid
from test_devices import labelled_terminals
from test_guardring import ring_faults

# (kind, w, l, nf, m, k, cascode) of each signed-off mirror
SIGNED = {
    "mirror_n2": ("nfet_01v8", 2.0, 1.0, 4, 2, 2, None),
    "mirror_pcas": ("pfet_01v8", 2.0, 1.0, 4, 1, 2, (2.0, 0.5)),
    "mirror_nb": ("nfet_01v8", 2.0, 2.0, 2, 8, 2, None),
    "mirror_ns": ("nfet_01v8", 2.0, 1.0, 4, 3, 2, None),
}


def branches_of(probe, layout, cell):
    """{branch: mirror fingers} plus 'cascode', 'dummy' and 'other', from the nets of each finger.

    A mirror finger has its gate on in and its source on rail. Its branch is
    the net of its drain, or, where that net has no label, the labelled
    drain of the cascode fingers whose source it is.
    """
    fingers = probe.mos_devices(layout, cell)
    through = {}
    found = {"cascode": [], "dummy": [], "other": []}
    for finger in fingers:
        if finger["G"] == "cas":
            found["cascode"].append(finger)
            for inner, outer in ((finger["S"], finger["D"]), (finger["D"], finger["S"])):
                if inner.startswith("$") and not outer.startswith("$"):
                    through.setdefault(inner, set()).add(outer)
    for finger in fingers:
        nets = {finger["S"], finger["D"]}
        if finger["G"] == "cas":
            continue
        if finger["G"] == "rail" and nets == {"rail"}:
            found["dummy"].append(finger)
        elif finger["G"] == "in" and len(nets) == 2 and "rail" in nets:
            (drain,) = nets - {"rail"}
            if drain.startswith("$"):
                ends = through.get(drain, set())
                drain = next(iter(ends)) if len(ends) == 1 else "other"
            found.setdefault(drain, []).append(finger)
        else:
            found["other"].append(finger)
    return found


def centroid_spread(found, names):
    """Largest distance in um between the centroid of the first branch and those of the others."""
    points = {name: centroid(found[name]) for name in names}
    for name, (x, y) in points.items():
        print(f"{name}: {len(found[name])} fingers, centroid ({x:.4f}, {y:.4f})")
    x0, y0 = points[names[0]]
    return max(math.hypot(x - x0, y - y0) for x, y in points.values())


@pytest.mark.parametrize("name", sorted(SIGNED))
def test_signed_off_mirror(probe, name):
    kind, w, l, nf, m, k, cascode = SIGNED[name]
    layout, cell = probe.layout_of(CELLS[name](), name)
    found = branches_of(probe, layout, cell)
    outputs = [f"out{index}" for index in range(1, k + 1)]
    print({key: len(value) for key, value in found.items()})
    assert len(found["in"]) == nf
    assert all(len(found[out]) == m * nf for out in outputs)
    assert len(found["dummy"]) == 4 and not found["other"]
    assert {(f["kind"], f["w"], f["l"]) for f in found["in"]} == {(kind, w, l)}
    assert centroid_spread(found, ["in"] + outputs) <= tech.GRID
    if cascode:
        assert len(found["cascode"]) == nf * (1 + m * k)
        assert {(f["kind"], f["w"], f["l"]) for f in found["cascode"]} == {(kind, *cascode)}
    assert probe.off_grid_points(layout, cell) == []
    ports = {"in", "rail", *outputs} | ({"cas"} if cascode else set())
    assert set(labelled_terminals(probe, layout, cell)) == ports
    assert ring_faults(layout, cell, "rail") == []


@pytest.mark.parametrize("kind, nf, m, k, cascode", [
    ("nfet_01v8", 2, 2, 2, None),
    ("pfet_01v8", 4, 1, 1, None),
    ("nfet_01v8", 4, 1, 3, None),
    ("nfet_01v8", 2, 2, 1, (1.0, 0.15)),
    ("pfet_01v8", 4, 2, 3, (0.84, 0.5)),
])
def test_every_good_mirror_shares_its_centroid(probe, kind, nf, m, k, cascode):
    layout, cell = probe.layout_of(mirror.mirror(kind, 1.0, 0.5, nf, m, k, cascode), "mirror")
    found = branches_of(probe, layout, cell)
    outputs = [f"out{index}" for index in range(1, k + 1)]
    assert len(found["in"]) == nf and all(len(found[out]) == m * nf for out in outputs)
    assert not found["other"]
    assert centroid_spread(found, ["in"] + outputs) <= tech.GRID


@pytest.mark.parametrize("name", sorted(SIGNED))
def test_a_moved_unit_breaks_the_centroid(probe, name):
    kind, w, l, nf, m, k, cascode = SIGNED[name]
    units = mirror.pattern(nf, m, k)

    # Exchange the first unit with the next one of another branch, drawn without the pattern check
    other = next(index for index, branch in enumerate(units) if branch != units[0])
    units[0], units[other] = units[other], units[0]
    layout, cell = probe.layout_of(mirror.draw(kind, w, l, units, nf, m, k, cascode, 2), "moved")
    found = branches_of(probe, layout, cell)
    assert centroid_spread(found, ["in"] + [f"out{index}" for index in range(1, k + 1)]) > tech.GRID


def test_pattern_puts_the_reference_inside():
    assert mirror.pattern(4, 2, 2) == ["out1", "out2", "in", "out1", "out2", "out2", "out1", "in", "out2", "out1"]
    assert mirror.pattern(2, 2, 2) == ["out1", "out2", "in", "out2", "out1"]
    assert mirror.pattern(4, 1, 2) == ["out1", "out2", "in", "in", "out2", "out1"]
    assert mirror.pattern(2, 8, 2) == ["out1", "out2"] * 4 + ["in"] + ["out2", "out1"] * 4
    assert mirror.pattern(4, 3, 2) == ["out1", "out2", "in", "out1", "out2", "out1", "out2",
                                       "out2", "out1", "out2", "out1", "in", "out2", "out1"]


def test_ring_holds_the_well_of_a_p_mirror(probe):
    layout, cell = probe.layout_of(CELLS["mirror_pcas"](), "mirror_pcas")
    tap = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["tap"])))
    well = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["nwell"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    assert (tap - well).is_empty() and (diff - well).is_empty()
    assert (diff - tap.merged().holes()).is_empty()


@pytest.mark.parametrize("kwargs, error, word", [
    ({"nf": 3}, mirror.MirrorError, "nf must be even"),
    ({"nf": 1}, mirror.MirrorError, "nf must be even"),
    ({"nf": 0}, mirror.MirrorError, "at least 1"),
    ({"m": 0}, mirror.MirrorError, "m = 0 must be at least 1"),
    ({"k": 0}, mirror.MirrorError, "k = 0 must be at least 1"),
    ({"m": 1.5}, mirror.MirrorError, "whole number"),
    ({"k": "2"}, mirror.MirrorError, "whole number"),
    ({"nf": True}, mirror.MirrorError, "whole number"),
    ({"dummies": 0}, mirror.MirrorError, "at least 1"),
    ({"nf": 2, "m": 1, "k": 2}, mirror.MirrorError, "odd number"),
    ({"nf": 2, "m": 1, "k": 1}, mirror.MirrorError, "odd number"),
    ({"nf": 6, "m": 3, "k": 1}, mirror.MirrorError, "odd number"),
    ({"kind": "nokit"}, mirror.MirrorError, "kind"),
    ({"w": 0.415}, devices.DeviceError, "w ="),
    ({"l": 0.145}, devices.DeviceError, "l ="),
    ({"cascode": (2.0,)}, mirror.MirrorError, "pair"),
    ({"cascode": 0.5}, mirror.MirrorError, "pair"),
    ({"cascode": (2.0, 0.145)}, devices.DeviceError, "l ="),
    ({"cascode": (0.4, 0.5)}, devices.DeviceError, "w ="),
])
def test_bad_mirrors_are_refused(kwargs, error, word):
    args = {"kind": "nfet_01v8", "w": 2.0, "l": 1.0, "nf": 4, "m": 2, "k": 2, "cascode": None, "dummies": 2}
    args.update(kwargs)
    print(f"mirror {kwargs}")
    with pytest.raises(error, match=word):
        mirror.mirror(**args)


@pytest.mark.parametrize("kwargs", [
    {"nf": 2, "m": 2, "k": 2},
    {"nf": 2, "m": 2, "k": 1, "dummies": 1, "l": 0.15},
    {"nf": 4, "m": 1, "k": 1, "dummies": 1},
    {"nf": 2, "m": 2, "k": 1, "dummies": 1, "l": 0.15, "cascode": (0.42, 0.15)},
])
def test_edge_mirrors_are_drawn(probe, kwargs):
    args = {"kind": "nfet_01v8", "w": 2.0, "l": 1.0, "nf": 4, "m": 2, "k": 2, "cascode": None, "dummies": 2}
    args.update(kwargs)
    print(f"mirror {kwargs}")
    layout, cell = probe.layout_of(mirror.mirror(**args), "edge")
    found = branches_of(probe, layout, cell)
    assert len(found["dummy"]) == 2 * args["dummies"] and not found["other"]
