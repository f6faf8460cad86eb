"""Shared layout probes"""

import pathlib
import shutil
import subprocess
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


def kind_at(box, nwell, lvtn):
    """The kit device whose gate covers box: a pfet in the n-well, low-threshold under lvtn."""
    spot = kdb.Region(box)
    if (spot & nwell).is_empty():
        return "nfet_01v8"
    return "pfet_01v8" if (spot & lvtn).is_empty() else "pfet_01v8_lvt"


def gates(layout, cell):
    """Drawn transistors as (kind, w, l) from poly over diffusion."""
    poly = region(layout, cell, "poly")
    diff = region(layout, cell, "diff")
    nwell = region(layout, cell, "nwell")
    lvtn = region(layout, cell, "lvtn")
    out = []
    for polygon in (poly & diff).each():
        box = polygon.bbox()
        out.append((kind_at(box, nwell, lvtn), round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    return sorted(out)


CONDUCTORS = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


def mos_devices(layout, cell):
    """Every drawn finger as a dict of kind, w, l, gate centre (x, y) and its S, G and D nets.

    Nets carry the label of their metal, or KLayout's own name where none is
    labelled; fingers are not merged.
    """
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    layer = {name: l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)
             for name in ("diff", "poly", "nwell") + CONDUCTORS}
    gate = layer["poly"] & layer["diff"]
    sd = layer["diff"] - layer["poly"]
    l2n.register(gate, "gate")
    l2n.register(sd, "sd")
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": gate, "P": layer["poly"]})

    # Connect diffusion and poly up through every metal, with the labels
    stack = [sd, layer["poly"]] + [layer[name] for name in CONDUCTORS]
    for lower in (sd, layer["poly"]):
        l2n.connect(lower)
        l2n.connect(lower, layer["licon"])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layer[lower], layer[upper])
    for item in stack[2:]:
        l2n.connect(item)
    for metal in ("li", "met1", "met2", "met3"):
        l2n.connect(layer[metal], l2n.make_text_layer(layout.layer(*tech.LAYERS[metal + ".label"]), metal + "_label"))
    l2n.extract_netlist()

    well = region(layout, cell, "nwell")
    lvtn = region(layout, cell, "lvtn")
    circuit = l2n.netlist().circuit_by_name(cell.name)
    out = []
    for device in circuit.each_device():
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net.expanded_name() if net else None
        x, y = device.trans.disp.x, device.trans.disp.y
        spot = kdb.Box(round(x / layout.dbu), round(y / layout.dbu), round(x / layout.dbu) + 1,
                       round(y / layout.dbu) + 1)
        out.append({"kind": kind_at(spot, well, lvtn), "w": round(device.parameter("W"), 3), "l": round(device.parameter("L"), 3),
                    "x": x, "y": y, **nets})
    return out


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


def extracted_dir(tmp_path, *cells):
    """A folder of the cells extracted by signoff: build/extracted when newer than the views, else here."""
    built = ROOT / "build" / "extracted"
    views = {cell: [ROOT / "build" / "gds" / f"{cell}.gds", ROOT / "build" / "spice" / f"{cell}.spice"]
             for cell in cells}

    def fresh(cell):
        netlist = built / f"{cell}.spice"
        stamps = [path.stat().st_mtime for path in views[cell] if path.is_file()]
        return netlist.is_file() and netlist.stat().st_mtime >= max(stamps, default=0)

    if all(fresh(cell) for cell in cells):
        print(f"netlists: {built.relative_to(ROOT)}")
        return built

    # Extract in a copy so that build/ and build/signoff/ are left alone
    for cell in cells:
        assert all(path.is_file() for path in views[cell]), \
            f"no extracted {cell} and no layout and schematic to extract it from: build the views first (make views)"
    assert shutil.which("signoff"), "signoff is not on the PATH"
    copy = tmp_path / "project"
    sources = [ROOT / "signoff" / "salve.toml", ROOT / "signoff" / "salve.limits.toml"]
    for source in sources + [path for cell in cells for path in views[cell]]:
        target = copy / source.relative_to(ROOT)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, target)
    done = subprocess.run(["signoff", "extract", "signoff/salve.toml", *cells, "--to", str(copy / "extracted"),
                           "--out", str(copy / "signoff-log")], cwd=copy, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, "signoff extract failed"
    print(f"netlists: extracted {', '.join(cells)} into {copy / 'extracted'}")
    return copy / "extracted"


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """extracted(cell, ...) gives a folder with the cells' extracted netlists, made once a session."""
    made = {}

    def folder(*cells):
        key = tuple(sorted(cells))
        if key not in made:
            made[key] = extracted_dir(tmp_path_factory.mktemp("extract"), *key)
        return made[key]
    return folder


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
    p.mos_devices = mos_devices
    return p
