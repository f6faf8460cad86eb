"""Common-centroid pair tests"""

import math

import klayout.db as kdb
import pytest

from salve import ccpair, devices, tech
from salve.characterize.mimarray import wiring
from salve.cells import CELLS
from test_devices import labelled_terminals, lvtn_faults
from test_guardring import ring_faults

P160 = ("pfet_01v8", 5.0, 0.5, "ABBA" * 4)

# fingers of each side and dummy fingers of every signed-off pair, with its device
SIGNED = {
    "ccpair_p160": (32, 8, ("pfet_01v8", 5.0, 0.5)),
    "ccpair_plvt8": (8, 8, ("pfet_01v8_lvt", 1.0, 0.5)),
}
METALS = ("li", "met1", "met2", "met3")


def pair_devices(probe, layout, cell):
    """{'A': fingers, 'B': fingers, 'dummy': fingers, 'other': fingers} by the nets of each finger."""
    found = {"A": [], "B": [], "dummy": [], "other": []}
    for finger in probe.mos_devices(layout, cell):
        nets = {finger["S"], finger["D"]}
        if finger["G"] == "ga" and nets == {"s", "da"}:
            found["A"].append(finger)
        elif finger["G"] == "gb" and nets == {"s", "db"}:
            found["B"].append(finger)
        elif finger["G"] == "s" and nets == {"s"}:
            found["dummy"].append(finger)
        else:
            found["other"].append(finger)
    return found


def centroid(fingers):
    total = sum(finger["w"] for finger in fingers)
    return (sum(finger["w"] * finger["x"] for finger in fingers) / total,
            sum(finger["w"] * finger["y"] for finger in fingers) / total)


def centroid_gap(found):
    """Distance in um between the centroids of A and B."""
    (xa, ya), (xb, yb) = centroid(found["A"]), centroid(found["B"])
    print(f"A at ({xa:.4f}, {ya:.4f}), B at ({xb:.4f}, {yb:.4f})")
    return math.hypot(xa - xb, ya - yb)


@pytest.mark.parametrize("name", SIGNED)
def test_signed_off_pair(probe, name):
    fingers, dummies, device = SIGNED[name]
    layout, cell = probe.layout_of(CELLS[name](), name)
    found = pair_devices(probe, layout, cell)
    print(f"{name}: {({key: len(items) for key, items in found.items()})}")
    assert len(found["A"]) == len(found["B"]) == fingers
    assert len(found["dummy"]) == dummies and not found["other"]
    assert {(f["kind"], f["w"], f["l"]) for f in found["A"] + found["B"] + found["dummy"]} == {device}
    assert centroid_gap(found) <= tech.GRID
    assert probe.off_grid_points(layout, cell) == []
    assert set(labelled_terminals(probe, layout, cell)) == {"da", "db", "ga", "gb", "s", "body"}


@pytest.mark.parametrize("top", ["ABBA", "AB" * 3 + "BA" * 3, "ABBAABBAABBAABBA"])
def test_every_good_pattern_shares_its_centroid(probe, top):
    layout, cell = probe.layout_of(ccpair.ccpair("nfet_01v8", 1.0, 0.15, (top, top.translate(str.maketrans("AB", "BA")))))
    found = pair_devices(probe, layout, cell)
    assert len(found["A"]) == len(found["B"]) == 2 * len(top)
    assert centroid_gap(found) <= tech.GRID


@pytest.mark.parametrize("top", ["ABBAABBAABBAABAB", "BABAABBAABBAABBA"])
def test_a_moved_unit_breaks_the_centroid(probe, top):
    # one unit exchanged with its neighbour, drawn without the pattern check
    layout, cell = probe.layout_of(ccpair.draw(*P160[:3], top, 2), "moved")
    found = pair_devices(probe, layout, cell)
    assert len(found["A"]) == len(found["B"]) == 32
    assert centroid_gap(found) > tech.GRID


WIRING = ("met1", "via", "met2", "via2", "met3")


def net_shapes(layout, cell):
    """{net name: {layer: Region}} of the wiring of every labelled net."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in ("licon", "li", "mcon") + WIRING}
    order = list(layers)
    for lower, upper in zip(order, order[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name in order:
        l2n.connect(layers[name])
    for metal in METALS:
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*tech.LAYERS[metal + ".label"]), metal + "_label"))
    l2n.extract_netlist()
    return {net.name: {name: l2n.shapes_of_net(net, layers[name], True) for name in WIRING}
            for net in l2n.netlist().circuit_by_name(cell.name).each_net() if net.name}


def asymmetry(shapes, first, second, centre):
    """Area in dbu2 where the wiring of first, turned 180 degrees about centre, differs from that of second."""
    turn = kdb.ICplxTrans(1, 180, False, 2 * centre[0], 2 * centre[1])
    return sum((shapes[first][name].transformed(turn) ^ shapes[second][name]).area() for name in WIRING)


def centre_of(layout, cell):
    """Twice the centre of the diffusion, in dbu, halved: the point that the pair turns about."""
    box = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"]))).bbox()
    return ((box.left + box.right) / 2, (box.bottom + box.top) / 2)


@pytest.mark.parametrize("name", SIGNED)
def test_drains_and_gates_are_wired_alike(probe, name):
    layout, cell = probe.layout_of(CELLS[name](), name)
    centre = centre_of(layout, cell)
    shapes = net_shapes(layout, cell)
    for first, second in (("da", "db"), ("ga", "gb")):
        areas = [sum(region.area() for region in shapes[net].values()) * layout.dbu ** 2 for net in (first, second)]
        print(f"{first} against {second}: {areas[0]:.3f} and {areas[1]:.3f} um2 of wiring")
        assert areas[0] == areas[1] > 0
        assert asymmetry(shapes, first, second, centre) == 0


def test_a_stub_on_one_drain_breaks_the_symmetry(probe):
    layout, cell = probe.layout_of(CELLS["ccpair_p160"](), "ccpair_p160")
    centre = centre_of(layout, cell)

    # Add a short met3 stub on the da lane
    label = next(text for text in cell.shapes(layout.layer(*tech.LAYERS["met3.label"])).each() if text.text.string == "da")
    x, y = label.text.x, label.text.y
    cell.shapes(layout.layer(*tech.LAYERS["met3"])).insert(kdb.Box(x - 500, y - 150, x, y + 150))
    shapes = net_shapes(layout, cell)
    assert asymmetry(shapes, "da", "db", centre) > 0


@pytest.mark.parametrize("name", SIGNED)
def test_ring_is_the_body(probe, name):
    layout, cell = probe.layout_of(CELLS[name](), name)
    assert ring_faults(layout, cell, "body") == []
    tap = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["tap"])))
    well = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["nwell"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    assert (tap - well).is_empty(), "an n-tap ring lies in the n-well"
    hole = tap.merged().holes()
    assert (diff - hole).is_empty(), "every finger lies inside the ring"


@pytest.mark.parametrize("name", SIGNED)
def test_lvtn_covers_exactly_the_lvt_rows(probe, name):
    layout, cell = probe.layout_of(CELLS[name](), name)
    lvtn = probe.region(layout, cell, "lvtn").merged()
    print(f"{name}: {lvtn.count()} lvtn boxes, faults {lvtn_faults(probe, layout, cell)}")
    if SIGNED[name][2][0] != "pfet_01v8_lvt":
        assert lvtn.is_empty()
        return
    assert lvtn.count() == 2
    assert lvtn_faults(probe, layout, cell) == []


@pytest.mark.parametrize("pattern, word", [
    ("ABBA", "two rows"),
    (("ABBA",), "two rows"),
    (("ABBA", "BAAB", "ABBA"), "two rows"),
    (None, "two rows"),
    (("ABCA", "BACB"), "string of A and B"),
    (("", ""), "string of A and B"),
    (("ABBA", 7), "string of A and B"),
    (("ABBA", "BAA"), "3"),
    (("ABA", "BAB"), "as many of each"),
    (("AABB", "BBAA"), "same both ways"),
    (("ABAB", "BABA"), "same both ways"),
    (("ABBA", "ABBA"), "exchanged"),
    (("ABBA", "BABA"), "exchanged"),
])
def test_bad_patterns_are_refused(pattern, word):
    print(f"pattern {pattern!r}")
    with pytest.raises(ccpair.PairError, match=word):
        ccpair.ccpair("pfet_01v8", 5.0, 0.5, pattern)


@pytest.mark.parametrize("kwargs, error, word", [
    ({"kind": "nokit"}, ccpair.PairError, "kind"),
    ({"kind": "pfet_01v8_lvt", "l": 0.345}, devices.DeviceError, "l = 0.345"),
    ({"w": 0.415}, devices.DeviceError, "w ="),
    ({"l": 0.145}, devices.DeviceError, "l ="),
    ({"w": "5"}, devices.DeviceError, "number"),
    ({"dummies": 0}, ccpair.PairError, "at least 1"),
    ({"dummies": 1.5}, ccpair.PairError, "whole number"),
    ({"dummies": True}, ccpair.PairError, "whole number"),
])
def test_bad_sizes_are_refused(kwargs, error, word):
    args = {"kind": "pfet_01v8", "w": 5.0, "l": 0.5, "pattern": ("ABBA", "BAAB"), "dummies": 2}
    args.update(kwargs)
    print(f"ccpair {kwargs}")
    with pytest.raises(error, match=word):
        ccpair.ccpair(**args)


@pytest.mark.parametrize("dummies, l", [(1, 0.15), (1, 0.5), (3, 0.15)])
def test_dummy_counts_and_short_fingers(probe, dummies, l):
    layout, cell = probe.layout_of(ccpair.ccpair("nfet_01v8", 0.42, l, ("AB" + "BA", "BA" + "AB"), dummies), "pair")
    found = pair_devices(probe, layout, cell)
    assert len(found["dummy"]) == 4 * dummies and not found["other"]
    assert centroid_gap(found) <= tech.GRID


@pytest.mark.parametrize("name", SIGNED)
def test_extracted_drains_and_gates_load_alike(extracted, name):
    pairs = wiring(extracted(name) / f"{name}.spice", name)
    totals = {}
    for (first, second), value in pairs.items():
        for net in {first, second}:
            totals[net] = totals.get(net, 0.0) + value
    print({net: f"{value * 1e15:.3f} fF" for net, value in sorted(totals.items())})
    for first, second in (("da", "db"), ("ga", "gb")):
        assert totals[first] > 0 and totals[second] > 0
        assert abs(totals[first] - totals[second]) <= 0.01 * min(totals[first], totals[second])
    assert pairs[("da", "ga")] == pytest.approx(pairs[("db", "gb")], rel=0.01)
    assert pairs[("da", "s")] == pytest.approx(pairs[("db", "s")], rel=0.01)
