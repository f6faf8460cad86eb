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
