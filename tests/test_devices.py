"""MOS generator tests"""

import math

import klayout.db as kdb
import pytest

from salve import devices, tech
from salve.draw import Rect

LABEL_LAYERS = ("li", "met1", "met2", "met3", "met4")


def labelled_terminals(probe, layout, cell):
    """Terminal names whose label sits on a drawn shape of its own metal."""
    found = {}
    for metal in LABEL_LAYERS:
        drawn = probe.region(layout, cell, metal)
        for text, x, y in probe.labels(layout, cell, metal + ".label"):
            point = kdb.Box(round(x / layout.dbu) - 1, round(y / layout.dbu) - 1,
                            round(x / layout.dbu) + 1, round(y / layout.dbu) + 1)
            if not (drawn & kdb.Region(point)).is_empty():
                found[text] = metal
    return found


# sizes at and past each limit
@pytest.mark.parametrize("make", [devices.nfet, devices.pfet])
@pytest.mark.parametrize("w, l, ok", [
    (0.42, 0.15, True),
    (0.415, 0.15, False),
    (0.42, 0.145, False),
    (100.0, 0.15, True),
    (100.005, 0.15, False),
    (0.42, 100.0, True),
    (0.42, 100.005, False),
])
def test_size_limits(make, w, l, ok):
    print(f"{make.__name__} w={w} l={l}")
    if ok:
        dev = make(w, l)
        assert dev.w == w and dev.l == l
    else:
        with pytest.raises(devices.DeviceError) as error:
            make(w, l)
        message = str(error.value)
        assert ("w =" in message) if w != 0.42 else ("l =" in message)


@pytest.mark.parametrize("kwargs, word", [
    ({"w": "1"}, "w"),
    ({"w": -1.0}, "w"),
    ({"w": None}, "w"),
    ({"w": math.nan}, "w"),
    ({"w": True}, "w"),
    ({"w": 0.4213}, "grid"),
    ({"l": "0.15"}, "l"),
    ({"l": -0.15}, "l"),
    ({"nf": 0}, "nf"),
    ({"nf": 1.5}, "nf"),
    ({"nf": "2"}, "nf"),
    ({"gate": "left"}, "gate"),
])
def test_garbled_parameters(kwargs, word):
    args = {"w": 1.0, "l": 0.15, "nf": 1, "gate": "top"}
    args.update(kwargs)
    print(f"nfet {kwargs}")
    with pytest.raises(devices.DeviceError) as error:
        devices.nfet(**args)
    assert word in str(error.value)


def test_both_gate_rows_need_width():
    devices.nfet(0.8, gate="both")
    with pytest.raises(devices.DeviceError, match="w = 0.795"):
        devices.nfet(0.795, gate="both")


@pytest.mark.parametrize("make, kind", [(devices.nfet, "nfet_01v8"), (devices.pfet, "pfet_01v8")])
@pytest.mark.parametrize("w, l, nf, gate", [
    (0.42, 0.15, 1, "top"),
    (2.5, 0.15, 4, "bottom"),
    (1.0, 0.5, 3, "both"),
    (5.0, 1.0, 2, "top"),
])
def test_drawn_gates_grid_and_labels(probe, make, kind, w, l, nf, gate):
    print(f"{kind} w={w} l={l} nf={nf} gate={gate}")
    dev = make(w, l, nf, gate)
    layout, cell = probe.layout_of(devices.standalone(dev, "dut"))

    # drawn width and length of every finger
    assert probe.gates(layout, cell) == [(kind, w, l)] * nf

    # grid
    assert probe.off_grid_points(layout, cell) == []

    # terminals labelled on metal
    assert labelled_terminals(probe, layout, cell) == {"d": "met2", "g": "met1", "s": "met2"}


def test_probe_sees_a_wrong_length(probe):
    # a finger drawn 5 nm long must show up in the gate probe
    dev = devices.nfet(1.0, 0.15, 2)
    first = dev.gates[0]
    dev.canvas.box("poly", Rect(first.x1, first.y0, first.x1 + 0.005, first.y1))
    layout, cell = probe.layout_of(devices.standalone(dev, "dut"))
    assert probe.gates(layout, cell) != [("nfet_01v8", 1.0, 0.15)] * 2


def test_probe_sees_off_grid_and_missing_label(probe):
    dev = devices.nfet(1.0)
    canvas = devices.standalone(dev, "dut")
    canvas.labels = [entry for entry in canvas.labels if entry[1] != "g"]
    layout, cell = probe.layout_of(canvas)
    assert "g" not in labelled_terminals(probe, layout, cell)
    cell.shapes(layout.layer(*tech.LAYERS["met1"])).insert(kdb.Box(0, 0, 141, 141))
    assert probe.off_grid_points(layout, cell)


@pytest.mark.parametrize("columns, gates, word", [
    (["s", "d"], ["g", "g"], "3 columns"),
    (["s", "d", "s"], [], "columns"),
    ("sds", ["g", "g"], "lists"),
    (["s", "", "s"], ["g", "g"], "net name"),
    (["s", "d", "s"], ["g", None], "net name"),
    (["s", "d", "s", "d", "s"], ["a", "a", "b", "c"], "too short"),
])
def test_row_refuses(columns, gates, word):
    print(f"row {columns} {gates}")
    with pytest.raises(devices.DeviceError, match=word):
        devices.row("nfet_01v8", 1.0, 0.15, columns, gates)


def test_row_runs_and_columns(probe):
    drawn = devices.row("pfet_01v8", 1.0, 0.15, ["s", "s", "d1", "s", "d2", "s", "s"], ["x", "g", "g", "h", "h", "x"])
    assert [(net, first, last) for net, _, first, last in drawn.pads] == \
        [("x", 0, 0), ("g", 1, 2), ("h", 3, 4), ("x", 5, 5)]
    assert [net for _, net in drawn.columns] == ["s", "s", "d1", "s", "d2", "s", "s"]
    layout, cell = probe.layout_of(drawn.canvas)
    assert probe.gates(layout, cell) == [("pfet_01v8", 1.0, 0.15)] * 6
    assert probe.off_grid_points(layout, cell) == []


# Low-threshold pfet

def lvtn_faults(probe, layout, cell):
    """One line for each breach of the lvtn rules by the drawn lvtn and gates, and for lvtn out of the n-well."""
    def dbu(rule):
        return round(tech.RULES[rule] / layout.dbu)

    lvtn = probe.region(layout, cell, "lvtn").merged()
    nwell = probe.region(layout, cell, "nwell").merged()
    diff = probe.region(layout, cell, "diff")
    gate = probe.region(layout, cell, "poly") & diff
    covered = gate.interacting(lvtn)
    source_drain = (diff & nwell).not_interacting(lvtn) - gate
    breaches = {
        "lvtn.1a": lvtn.width_check(dbu("lvtn.1a")),
        "lvtn.2": lvtn.space_check(dbu("lvtn.2")),
        "lvtn.4b": lvtn.enclosing_check(covered, dbu("lvtn.4b")),
        "lvtn.3a": lvtn.separation_check(gate - covered, dbu("lvtn.3a")),
        "lvtn.3b": lvtn.separation_check(source_drain, dbu("lvtn.3b"), metrics=kdb.Metrics.Projection),
    }
    def at(point):
        return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"

    faults = [f"{rule} at {at(pair.first.p1)}" for rule, pairs in breaches.items() for pair in pairs.each()]
    faults += [f"gate at {at(polygon.bbox().center())} partly out of lvtn" for polygon in (covered - lvtn).each()]
    faults += [f"lvtn out of the n-well at {at(polygon.bbox().center())}" for polygon in (lvtn - nwell).each()]
    return faults


@pytest.mark.parametrize("w, l, ok", [
    (0.42, 0.35, True),
    (0.42, 0.345, False),
    (0.42, 0.15, False),
    (0.415, 0.35, False),
    (100.0, 100.0, True),
    (100.005, 0.35, False),
    (0.42, 100.005, False),
])
def test_lvt_size_limits(w, l, ok):
    print(f"pfet_lvt w={w} l={l}")
    if ok:
        dev = devices.pfet_lvt(w, l)
        assert (dev.kind, dev.w, dev.l) == ("pfet_01v8_lvt", w, l)
        return
    with pytest.raises(devices.DeviceError, match="w =" if w != 0.42 else "l ="):
        devices.pfet_lvt(w, l)


def test_lvt_row_refuses_a_short_gate():
    devices.row("pfet_01v8_lvt", 1.0, 0.35, ["s", "d"], ["g"])
    with pytest.raises(devices.DeviceError, match="l = 0.345 um is below the minimum of 0.35 um"):
        devices.row("pfet_01v8_lvt", 1.0, 0.345, ["s", "d"], ["g"])


@pytest.mark.parametrize("kind", ["nokit", "pfet_01v8_LVT", "pfet_01v8_lvtx", "pfet_lvt", "", None, 7])
def test_garbled_kind_is_refused(kind):
    print(f"kind {kind!r}")
    with pytest.raises(devices.DeviceError, match="kind must be one of"):
        devices.mos(kind, 1.0, 0.35)
    with pytest.raises(devices.DeviceError, match="kind must be one of"):
        devices.row(kind, 1.0, 0.35, ["s", "d"], ["g"])


@pytest.mark.parametrize("w, l, nf, gate", [
    (0.42, 0.35, 1, "top"),
    (2.0, 0.5, 4, "bottom"),
    (1.0, 0.35, 3, "both"),
    (5.0, 1.0, 2, "top"),
])
def test_lvt_gates_under_lvtn(probe, w, l, nf, gate):
    print(f"pfet_01v8_lvt w={w} l={l} nf={nf} gate={gate}")
    layout, cell = probe.layout_of(devices.standalone(devices.pfet_lvt(w, l, nf, gate), "dut"))
    assert probe.gates(layout, cell) == [("pfet_01v8_lvt", w, l)] * nf
    assert probe.region(layout, cell, "lvtn").merged().count() == 1
    assert lvtn_faults(probe, layout, cell) == []
    assert probe.off_grid_points(layout, cell) == []
    assert labelled_terminals(probe, layout, cell) == {"d": "met2", "g": "met1", "s": "met2"}


def test_lvt_row_under_lvtn(probe):
    drawn = devices.row("pfet_01v8_lvt", 2.0, 0.5, ["s", "s", "d1", "s", "d2", "s", "s"], ["s", "a", "a", "b", "b", "s"])
    layout, cell = probe.layout_of(drawn.canvas)
    assert probe.gates(layout, cell) == [("pfet_01v8_lvt", 2.0, 0.5)] * 6
    assert lvtn_faults(probe, layout, cell) == []


@pytest.mark.parametrize("make", [devices.nfet, devices.pfet])
def test_other_kinds_draw_no_lvtn(probe, make):
    layout, cell = probe.layout_of(devices.standalone(make(2.0, 0.5, 2), "dut"))
    assert probe.region(layout, cell, "lvtn").is_empty()


# Shapes planted beside a 2/0.5 um lvt pfet, at each rule's distance and 5 nm inside it
@pytest.mark.parametrize("case, short", [(case, short) for case in
                                          ("lvtn.4b", "lvtn.1a", "lvtn.2", "lvtn.3a", "lvtn.3b", "n-well")
                                          for short in (False, True)])
def test_lvtn_probe_sees_each_rule(probe, case, short):
    layout, cell = probe.layout_of(devices.standalone(devices.pfet_lvt(2.0, 0.5), "dut"))
    step = round(0.005 / layout.dbu) if short else 0

    def um(value):
        return round(value / layout.dbu)

    def rule(name):
        return um(tech.RULES[name])

    def add(layer, box):
        cell.shapes(layout.layer(*tech.LAYERS[layer])).insert(box)

    index = layout.layer(*tech.LAYERS["lvtn"])
    edge = probe.region(layout, cell, "lvtn").bbox()
    right, middle = edge.right, edge.center().y

    # Plant the shape of the case
    if case == "lvtn.4b":
        grown = probe.region(layout, cell, "lvtn").sized(-step)
        cell.shapes(index).clear()
        cell.shapes(index).insert(grown)
    elif case == "lvtn.1a":
        add("lvtn", kdb.Box(right + um(2), middle, right + um(2) + rule("lvtn.1a") - step, middle + um(1)))
        add("nwell", kdb.Box(right, middle - um(1), right + um(4), middle + um(2)))
    elif case == "lvtn.2":
        add("lvtn", kdb.Box(right + rule("lvtn.2") - step, middle, right + rule("lvtn.2") - step + um(1), middle + um(1)))
        add("nwell", kdb.Box(right, middle - um(1), right + um(4), middle + um(2)))
    elif case == "lvtn.3a":
        x = right + rule("lvtn.3a") - step
        add("diff", kdb.Box(x - um(0.1), middle - um(0.5), x + um(0.6), middle + um(0.5)))
        add("poly", kdb.Box(x, middle - um(0.7), x + um(0.5), middle + um(0.7)))
    elif case == "lvtn.3b":
        x = right + rule("lvtn.3b") - step
        add("diff", kdb.Box(x, middle - um(0.5), x + um(0.5), middle + um(0.5)))
        add("nwell", kdb.Box(right, middle - um(1), x + um(1), middle + um(1)))
    else:
        grown = probe.region(layout, cell, "lvtn").sized(um(0.005) if short else 0)
        cell.shapes(index).clear()
        cell.shapes(index).insert(grown)

    faults = lvtn_faults(probe, layout, cell)
    print(f"{case} {'5 nm short' if short else 'at the rule'}: {faults}")
    word = "n-well" if case == "n-well" else case
    assert any(word in fault for fault in faults) == short


def test_lvtn_probe_sees_a_half_covered_and_a_bare_gate(probe):
    layout, cell = probe.layout_of(devices.standalone(devices.pfet_lvt(2.0, 0.5), "dut"))
    index = layout.layer(*tech.LAYERS["lvtn"])
    gate = (probe.region(layout, cell, "poly") & probe.region(layout, cell, "diff")).bbox()

    # Cut lvtn back to the left half of the gate
    cell.shapes(index).clear()
    cell.shapes(index).insert(kdb.Box(gate.left - 1000, gate.bottom - 1000, gate.center().x, gate.top + 1000))
    faults = lvtn_faults(probe, layout, cell)
    print(f"half covered: {faults}")
    assert any("partly out of lvtn" in fault for fault in faults)

    # Take lvtn away: the gate reads as a standard pfet
    cell.shapes(index).clear()
    assert probe.gates(layout, cell) == [("pfet_01v8", 2.0, 0.5)]
