"""Guard ring tests"""

import klayout.db as kdb
import pytest

from salve import guardring, tech
from salve.cells import CELLS
from salve.draw import Canvas, Rect

CONDUCTORS = ("tap", "licon", "li", "mcon", "met1")


def ring_nets(layout, cell):
    """Nets that touch the tap, each as (set of labels, number of tap pieces)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in CONDUCTORS}
    label = l2n.make_text_layer(layout.layer(*tech.LAYERS["met1.label"]), "met1_label")
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    l2n.connect(layers["met1"], label)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    out = []
    for net in circuit.each_net():
        tap = l2n.shapes_of_net(net, layers["tap"], True)
        if tap.is_empty():
            continue
        names = {text.string for text in l2n.shapes_of_net(net, label, True).each()}
        out.append((names, tap.count()))
    return out


def ring_faults(layout, cell, net):
    """Why a drawn ring is not one closed, contacted ring labelled net."""
    faults = []
    tap = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["tap"]))).merged()
    if tap.count() != 1 or tap[0].holes() != 1:
        faults.append("tap is not one closed ring")
    nets = ring_nets(layout, cell)
    if len(nets) != 1:
        faults.append(f"tap is on {len(nets)} nets")
    elif nets[0][0] != {net}:
        faults.append(f"ring net is labelled {sorted(nets[0][0])}, not {net}")

    # licon along the whole ring: every stretch of tap longer than two pitches holds one
    licon = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["licon"])))
    pitch = round((tech.RULES["licon.1"] + tech.RULES["licon.2"]) / layout.dbu)
    box = tap.bbox()
    for x in range(box.left, box.right - 2 * pitch, pitch):
        for y in range(box.bottom, box.top - 2 * pitch, pitch):
            window = kdb.Region(kdb.Box(x, y, x + 2 * pitch, y + 2 * pitch))
            if (window & tap).area() >= 2 * pitch * round(0.3 / layout.dbu) and (window & licon).is_empty():
                faults.append(f"no contact near ({x * layout.dbu:.2f}, {y * layout.dbu:.2f})")
    return faults


@pytest.mark.parametrize("name", ["guardring_p", "guardring_n"])
def test_signed_off_rings(probe, name):
    print(f"check {name}, which stands in for its LVS")
    layout, cell = probe.layout_of(CELLS[name](), name)
    assert ring_faults(layout, cell, "ring") == []


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("width, height", [(10.0, 5.0), (2.0, 7.5), (0.3, 0.3)])
def test_ring_is_closed_and_contacted(probe, kind, width, height):
    print(f"ring {kind} {width} x {height}")
    layout, cell = probe.layout_of(guardring.guardring(width, height, kind))
    assert ring_faults(layout, cell, "ring") == []
    assert probe.off_grid_points(layout, cell) == []
    assert probe.labels(layout, cell, "met1.label")[0][0] == "ring"


def test_n_ring_well_covers_inside(probe):
    layout, cell = probe.layout_of(guardring.guardring(4.0, 3.0, "n"))
    well = probe.region(layout, cell, "nwell")
    inside = kdb.Region(kdb.Box(0, 0, 4000, 3000))
    assert (inside - well).is_empty()
    assert probe.region(layout, cell, "psdm").is_empty()
    layout, cell = probe.layout_of(guardring.guardring(4.0, 3.0, "p"))
    assert probe.region(layout, cell, "nwell").is_empty()
    assert probe.region(layout, cell, "nsdm").is_empty()


def test_check_sees_an_open_ring(probe):
    canvas = guardring.guardring(6.0, 4.0, "p")
    canvas.shapes = [(layer, rect) for layer, rect in canvas.shapes
                     if not (layer in ("tap", "li", "met1") and rect.x0 > 5.9)]
    layout, cell = probe.layout_of(canvas)
    assert "tap is not one closed ring" in ring_faults(layout, cell, "ring")


def test_check_sees_a_cut_in_the_metal(probe):
    canvas = guardring.guardring(6.0, 4.0, "p")
    kept = []
    for layer, rect in canvas.shapes:
        if layer in ("li", "met1", "met1.pin") and rect.x0 > 5.9:
            continue
        if layer in ("licon", "mcon") and rect.x0 > 5.9 and rect.y0 > -0.1 and rect.y1 < 4.1:
            continue
        kept.append((layer, rect))
    canvas.shapes = kept
    layout, cell = probe.layout_of(canvas)
    faults = ring_faults(layout, cell, "ring")
    assert any("no contact" in fault for fault in faults)


def test_check_sees_a_wrong_label(probe):
    layout, cell = probe.layout_of(guardring.guardring(6.0, 4.0, "p", net="vdd"))
    assert ring_faults(layout, cell, "ring") == ["ring net is labelled ['vdd'], not ring"]


def test_ring_size_limit():
    guardring.guardring(0.27, 0.27, "p")
    with pytest.raises(guardring.RingError, match="width"):
        guardring.guardring(0.265, 0.27, "p")
    with pytest.raises(guardring.RingError, match="height"):
        guardring.guardring(0.27, 0.265, "n")


@pytest.mark.parametrize("args, word", [
    ((10.0, 5.0, "x"), "kind"),
    ((10.0, 0.2, "p"), "height"),
    (("10", 5.0, "p"), "width"),
    ((10.0, -5.0, "n"), "height"),
    ((10.0, 5.0021, "p"), "grid"),
])
def test_ring_refuses(args, word):
    with pytest.raises(guardring.RingError, match=word):
        guardring.guardring(*args)
