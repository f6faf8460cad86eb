"""res_high_po generator, extraction and resistance tests"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from salve import resistor, tech
from salve.characterize import resistor as measure
from salve.resistor import ResistorError, res_high_po, res_high_po_cell
from salve.spice import Corner, SpiceError, read_corners

ROOT = Path(__file__).resolve().parent.parent
R = tech.RULES
CLASSES = tuple(tech.RES_HIGH_PO["slots"])
TT = Corner("tt", "tt", 1.8, 27)


def um(value):
    return round(value / tech.DBU)


def refused(width, length, segments, match):
    print(f"res_high_po({width!r}, {length!r}, {segments!r}) must be refused")
    with pytest.raises(ResistorError, match=match):
        res_high_po(width, length, segments)


# widths
@pytest.mark.parametrize("width", CLASSES)
def test_each_width_class_is_drawn(width):
    res = res_high_po(width, 2.0)
    print(f"w={width}: {res.model}")
    assert res.model == f"sky130_fd_pr__res_high_po_{width:.2f}".replace(".", "p")


@pytest.mark.parametrize("width", [w + step for w in CLASSES for step in (-0.005, 0.005)])
def test_width_just_off_a_class_is_refused(width):
    refused(width, 2.0, 1, "not a width class")


def test_width_between_classes_is_refused():
    refused(1.0, 2.0, 1, "not a width class")


# lengths
@pytest.mark.parametrize("length", [0.51, 0.515, 99.995, 100.0, 20])
def test_length_at_and_inside_the_limits(length):
    res = res_high_po(0.35, length)
    print(f"l={length}: marker {res.markers[0]}")
    assert res.l == pytest.approx(length)


@pytest.mark.parametrize("length, match", [
    (0.505, "below the minimum of 0.51 um"),
    (0.5, "below the minimum of 0.51 um"),
    (100.005, "above the maximum of 100.0 um"),
    (10.002, "off the 0.005 um grid"),
    (0.0, "below"),
    (-5.0, "below"),
])
def test_length_past_the_limits_or_off_grid_is_refused(length, match):
    refused(0.35, length, 1, match)


# segments
@pytest.mark.parametrize("segments, match", [
    (0, "at least 1"),
    (-1, "at least 1"),
    (1.5, "whole number"),
    (2.0, "whole number"),
    ("2", "whole number"),
    (True, "whole number"),
    (None, "whole number"),
])
def test_bad_segments_are_refused(segments, match):
    refused(0.35, 2.0, segments, match)


# garbled inputs
@pytest.mark.parametrize("value", ["0.35", None, math.nan, math.inf, True, [0.35]])
def test_garbled_width_is_refused(value):
    refused(value, 2.0, 1, "width must be a number")


@pytest.mark.parametrize("value", ["20", None, math.nan, -math.inf, True, (20,)])
def test_garbled_length_is_refused(value):
    refused(0.35, value, 1, "length must be (a number|finite)")


def test_refusal_is_a_value_error():
    assert issubclass(ResistorError, ValueError)


# drawn layers
def bars_of(region):
    return sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in region.merged().each()))


def enclosed_by(inner, outer, margin):
    """Whether outer covers inner grown by margin (dbu)."""
    return (inner.sized(margin) - outer).is_empty()


SHAPES = [(0.35, 20.0, 2), (1.41, 10.0, 2), (0.35, 0.51, 1), (0.69, 3.5, 3), (2.85, 1.0, 1), (5.73, 4.0, 2)]


@pytest.mark.parametrize("width, length, segments", SHAPES)
def test_drawn_layers(probe, width, length, segments):
    res = res_high_po(width, length, segments)
    layout, cell = probe.layout_of(res.canvas)
    poly = probe.region(layout, cell, "poly")
    marker = probe.region(layout, cell, "polyres")
    rpm = probe.region(layout, cell, "rpm")
    npc = probe.region(layout, cell, "npc")
    psdm = probe.region(layout, cell, "psdm")
    licon = probe.region(layout, cell, "licon")
    print(f"w={width} l={length} x{segments}: poly {bars_of(poly)}")

    # One marker of exactly w by l on each bar
    markers = bars_of(marker)
    assert len(markers) == segments
    for x0, y0, x1, y1 in markers:
        assert (x1 - x0, y1 - y0) == (um(width), um(length))
    assert (marker - poly).is_empty()

    # Bars with heads of licon.1c + licon.8a, poly.9 apart
    bars = bars_of(poly)
    assert len(bars) == segments
    for x0, y0, x1, y1 in bars:
        assert (x1 - x0, y1 - y0) == (um(width), um(length + 2 * resistor.HEAD))
    for left, right in zip(bars, bars[1:]):
        assert right[0] - left[2] == um(R["poly.9"])

    # One rpm, rpm.1a wide at least, enclosing the poly by rpm.3
    assert rpm.merged().count() == 1
    box = rpm.bbox()
    print(f"rpm {box.width() * tech.DBU:.3f} x {box.height() * tech.DBU:.3f} um")
    assert min(box.width(), box.height()) >= um(R["rpm.1a"])
    assert enclosed_by(poly, rpm, um(R["rpm.3"]))
    assert box.width() <= max(poly.bbox().width() + 2 * um(R["rpm.3"]), um(R["rpm.1a"] + tech.GRID))

    # psdm over the rpm, npc around each bar
    assert (rpm - psdm).is_empty()
    assert enclosed_by(poly, psdm, um(R["rpm.4"]))
    assert enclosed_by(poly, npc, um(R["rpm.5"]))
    assert not enclosed_by(poly, npc, um(R["rpm.5"]) + 5)

    # Licon slots of the class, licon.1b by licon.1c, each ending at its marker
    slots = bars_of(licon)
    assert len(slots) == 2 * segments * tech.RES_HIGH_PO["slots"][width]
    for x0, y0, x1, y1 in slots:
        assert (x1 - x0, y1 - y0) == (um(R["licon.1b"]), um(R["licon.1c"]))
        assert y1 == 0 or y0 == um(length)
    assert not probe.off_grid_points(layout, cell)


def met1_nets(layout, cell):
    """met1 labels joined through met1 alone, as sets."""
    met1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met1"]))).merged()
    groups = []
    for polygon in met1.each():
        names = {text for text, x, y in layout_labels(layout, cell)
                 if polygon.inside(kdb.Point(round(x / layout.dbu), round(y / layout.dbu)))}
        groups.append(names)
    return [names for names in groups if names]


def layout_labels(layout, cell):
    index = layout.layer(*tech.LAYERS["met1.label"])
    return [(shape.text.string, shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            for shape in cell.shapes(index).each() if shape.is_text()]


@pytest.mark.parametrize("name", sorted(resistor.SIGNED))
def test_signed_off_cell(probe, name):
    width, length, segments = resistor.SIGNED[name]
    layout, cell = probe.layout_of(res_high_po_cell(width, length, segments), name)
    poly = probe.region(layout, cell, "poly")
    tap = probe.region(layout, cell, "tap")
    psdm = probe.region(layout, cell, "psdm").merged()
    rpm = probe.region(layout, cell, "rpm")
    npc = probe.region(layout, cell, "npc")

    # Ring clear of the poly by poly.9 and of the implants by the psdm spacing
    gap = min(poly.separation_check(tap, um(5)).each(), key=lambda pair: pair.distance(), default=None)
    print(f"{name}: ring to poly {gap.distance() * tech.DBU if gap else 'far'} um")
    assert poly.separation_check(tap, um(R["poly.9"])).is_empty()
    assert rpm.separation_check(tap, um(R["nsdm.1"])).is_empty()
    assert npc.separation_check(tap, um(R["poly.9"] - R["rpm.5"])).is_empty()
    assert psdm.count() == 2
    assert psdm.space_check(um(R["nsdm.1"])).is_empty()

    # Ports on met1, each on its own piece
    nets = met1_nets(layout, cell)
    print(f"{name}: met1 pieces with labels {nets}")
    assert sorted(map(sorted, nets)) == [["b"], ["m"], ["p"]]


# extraction
@pytest.fixture
def netlists(extracted):
    return extracted(*sorted(resistor.SIGNED))


@pytest.mark.parametrize("name", sorted(resistor.SIGNED))
def test_extracted_resistors_are_the_design(netlists, name):
    chain = measure.series_chain(netlists / f"{name}.spice", name)
    for instance, model, length, width in chain:
        print(f"{name}: {instance} {model} l={length:g} w={width or 'of the model'}")
    measure.check_chain(chain, name)
    assert len(chain) == resistor.SIGNED[name][2]


@pytest.mark.parametrize("name", sorted(resistor.SIGNED))
def test_hand_value_matches_ngspice_at_tt(netlists, tmp_path, name):
    hand = measure.resistance(name, TT)
    simulated = measure.simulate([name], TT, {name: netlists / f"{name}.spice"}, tmp_path)[name]
    print(f"{name} at tt: {hand:.1f} ohm from the formula, {simulated:.1f} ohm in ngspice")
    measure.check_agreement(hand, simulated, f"{name} at tt")


# chain checks on written netlists
GOOD = """* test
.subckt res_hpo_0p35 p m b
X0 mid m b sky130_fd_pr__res_high_po_0p35 l=20
X1 mid p b sky130_fd_pr__res_high_po_0p35 l=20
C0 b m 1e-15
.ends res_hpo_0p35
"""


@pytest.mark.parametrize("text, match", [
    (GOOD.replace("X1 mid p", "X1 mid m"), "net p meets 0 resistors"),
    (GOOD.replace("X0 mid m", "X0 p m"), "net p meets 2 resistors"),
    (GOOD.replace("C0 b m 1e-15", "X2 mid m b sky130_fd_pr__res_high_po_0p35 l=20"), "joins 3 resistors"),
    (GOOD.replace("X1 mid p b", "X1 mid p vss"), "body on vss"),
    (GOOD.replace("X1 mid p b", "X1 mid p b m").replace(" l=20\n.ends", " l=20\n.ends"), "unexpected card"),
    (GOOD.replace("0p35 l=20\nX1", "0p35 l=20 m=2\nX1"), "parameters"),
    (GOOD.replace("0p35 l=20\nX1", "0p35\nX1"), "has no l"),
    (GOOD.replace("p m b\n", "p b m\n"), "has ports 'p b m'"),
    (GOOD.replace("C0 b m 1e-15", "M0 m p b b sky130_fd_pr__nfet_01v8 w=1 l=0.15"), "unexpected card"),
    (GOOD.replace("X1 mid p", "X1 p p"), "leads back to p"),
    (".subckt other p m b\n.ends\n", "has no .subckt res_hpo_0p35"),
    (GOOD.replace("0p35 l=20\nX1", "0p35 l=2O\nX1"), "cannot read the parameters"),
    (GOOD.replace("0p35 l=20\nX1", "0p35 l=20 junk\nX1"), "cannot read the parameters"),
])
def test_broken_chain_is_refused(tmp_path, text, match):
    path = tmp_path / "res_hpo_0p35.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=match):
        measure.series_chain(path, "res_hpo_0p35")


@pytest.mark.parametrize("text, match", [
    (GOOD.replace("X0 mid m b", "X2 mid2 m b sky130_fd_pr__res_high_po_0p35 l=20\nX0 mid mid2 b"),
     "3 resistors in series, expected 2"),
    (GOOD.replace("X0 mid m b sky130_fd_pr__res_high_po_0p35 l=20\n", "").replace("X1 mid p", "X1 m p"),
     "1 resistors in series, expected 2"),
    (GOOD.replace("X1 mid p b sky130_fd_pr__res_high_po_0p35", "X1 mid p b sky130_fd_pr__res_high_po_0p69"),
     "is sky130_fd_pr__res_high_po_0p69"),
    (GOOD.replace("p b sky130_fd_pr__res_high_po_0p35 l=20", "p b sky130_fd_pr__res_high_po_0p35 l=20.005"),
     "l = 20.005 um, expected 20"),
    (GOOD.replace("p b sky130_fd_pr__res_high_po_0p35 l=20", "p b sky130_fd_pr__res_high_po_0p35 l=20 w=0.69"),
     "w = 0.69 um"),
])
def test_chain_unlike_the_design_is_refused(tmp_path, text, match):
    path = tmp_path / "res_hpo_0p35.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=match):
        measure.check_chain(measure.series_chain(path, "res_hpo_0p35"), "res_hpo_0p35")


def test_good_chain_is_accepted(tmp_path):
    path = tmp_path / "res_hpo_0p35.spice"
    path.write_text(GOOD)
    chain = measure.series_chain(path, "res_hpo_0p35")
    print(chain)
    measure.check_chain(chain, "res_hpo_0p35")
    assert [name for name, *_ in chain] == ["x1", "x0"]


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="no netlist at"):
        measure.series_chain(tmp_path / "res_hpo_0p35.spice", "res_hpo_0p35")


# agreement limit
@pytest.mark.parametrize("hand, simulated, ok", [
    (1000.0, 1019.9, True),
    (1019.9, 1000.0, True),
    (1000.0, 1020.1, False),
    (1020.1, 1000.0, False),
    pytest.param(1000.0, 980.1, True, marks=pytest.mark.xfail(
        strict=True, reason="expected value taken against the hand value; the check measures against the smaller")),
    (1000.0, 979.9, False),
    (1000.0, 980.5, True),
    (980.5, 1000.0, True),
    (1000.0, 980.0, False),
    (980.0, 1000.0, False),
    (1000.0, math.nan, False),
    (math.nan, 1000.0, False),
    (1000.0, -1000.0, False),
])
def test_agreement_limit(hand, simulated, ok):
    print(f"hand {hand}, ngspice {simulated}: {'agree' if ok else 'refused'}")
    if ok:
        measure.check_agreement(hand, simulated, "test")
    else:
        with pytest.raises(SpiceError, match="test: "):
            measure.check_agreement(hand, simulated, "test")


# hand formula
def test_hand_formula_is_the_tt_section():
    values = measure.model_parameters(TT)
    combined = Path("sky130A", "libs.tech", "combined")
    print({key: value for key, value in values.items() if key != "wrappers"})
    assert values["model_file"].as_posix().endswith((combined / "continuous" / "models_resistors.spice").as_posix())
    for width, path in values["wrappers"].items():
        assert path.as_posix().endswith((combined / "rescap" / "sky130_fd_pr__model__res.model.spice").as_posix())
    assert values["sw_sky130_fd_pr__res_high_po_rs"] == 325.0
    assert values["sw_poly_head_res"] == 1.0
    assert values["sw_polycd"] == 0.0


def test_hand_value_by_the_formula():
    values = {"rhead_ps": 345.8312, "sw_poly_head_res": 1.0, "sw_sky130_fd_pr__res_high_po_rs": 325.0,
              "sw_polycd": 0.0, "tc1sky130_fd_pr__res_generic_pobody": 0.514e-3,
              "tc2sky130_fd_pr__res_generic_pobody": 0.122e-5}
    weff = 1.41 - 0.001
    expected = 345.8312 / (weff + 0.1558) + 325.0 * 10.247 / weff
    assert measure.segment_resistance(1.41, 10.0, 30.0, values) == pytest.approx(expected, rel=1e-12)
    hot = measure.segment_resistance(1.41, 10.0, 130.0, values)
    assert hot - 345.8312 / (weff + 0.1558) == pytest.approx(325.0 * 10.247 / weff * (1 + 0.0514 + 0.0122))


def test_model_without_a_formula_term_is_refused(monkeypatch):
    cards, texts = measure.library_text(TT)
    changed = {path: text.replace("leff = {l+0.247}", "leff = {l+0.25}") for path, text in texts.items()}
    monkeypatch.setattr(measure, "library_text", lambda corner: (cards, changed))
    with pytest.raises(SpiceError, match=r"lacks 'leff = \{l\+0.247\}'"):
        measure.model_parameters(TT)


def test_unreadable_parameter_is_refused(monkeypatch):
    cards, texts = measure.library_text(TT)
    changed = {path: text.replace(".param sw_poly_head_res = {1.0+corner_factor*0.0}", ".param sw_poly_head_res = x")
               for path, text in texts.items()}
    monkeypatch.setattr(measure, "library_text", lambda corner: (cards, changed))
    with pytest.raises(SpiceError, match="cannot read .param sw_poly_head_res = x"):
        measure.model_parameters(TT)


def test_wrong_kit_section_is_refused():
    with pytest.raises(SpiceError, match="no section nokit"):
        measure.model_parameters(Corner("nokit", "nokit", 1.8, 27))


# command
def test_command_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "salve.characterize.resistor", "--corners", "tt",
                           "--netlist-dir", str(tmp_path / "none"), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert "no netlist" in done.stderr
    assert not (tmp_path / "out" / "resistor.md").exists()


def test_command_at_every_corner(netlists, tmp_path):
    corners = read_corners()
    done = subprocess.run([sys.executable, "-m", "salve.characterize.resistor", "--netlist-dir", str(netlists),
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    print(done.stdout)
    assert done.returncode == 0
    rows = [line for line in done.stdout.splitlines() if line.startswith("| res_hpo_")]
    assert len(rows) == len(resistor.SIGNED) * len(corners)
    assert "| ss_1v62_m40c | ss | -40 | high |" in done.stdout
