"""Shared layout probes"""

import pathlib
import sys

import klayout.db as kdb
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from salve import draw, tech  # noqa: E402


def layout_of(canvas, name="top"):
    layout = draw.new_layout()
    cell = layout.create_cell(name)
    canvas.write(layout, cell)
    return layout, cell


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[layer])))


def labels(layout, cell, layer):
    index = layout.layer(*tech.LAYERS[layer])
    out = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            text = shape.text
            out.append((text.string, text.x * layout.dbu, text.y * layout.dbu))
    return out


def gates(layout, cell):
    """Drawn transistors as (kind, w, l) from poly over diffusion."""
    poly = region(layout, cell, "poly")
    diff = region(layout, cell, "diff")
    nwell = region(layout, cell, "nwell")
    out = []
    for polygon in (poly & diff).each():
        box = polygon.bbox()
        kind = "pfet_01v8" if not (kdb.Region(box) & nwell).is_empty() else "nfet_01v8"
        out.append((kind, round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    return sorted(out)


def off_grid_points(layout, cell):
    step = round(tech.GRID / layout.dbu)
    bad = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                points = [kdb.Point(shape.text.x, shape.text.y)]
            else:
                points = list(shape.polygon.each_point_hull())
            for point in points:
                if point.x % step or point.y % step:
                    bad.append((layout.get_info(index).to_s(), point.x, point.y))
    return bad


@pytest.fixture
def probe():
    class Probe:
        pass
    p = Probe()
    p.layout_of = layout_of
    p.region = region
    p.labels = labels
    p.gates = gates
    p.off_grid_points = off_grid_points
    return p
