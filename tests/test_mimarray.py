"""MIM capacitor and array tests"""

import math
from pathlib import Path

import klayout.db as kdb
import pytest

from salve import capacitor, mimarray, schematics, tech
from salve.cells import ARRAYS, CELLS
from salve.characterize import mimarray as characterize
from salve.spice import Corner, SpiceError, capacitors_between, read_corners, subcircuits

ROOT = Path(__file__).resolve().parent.parent

TT = next(corner for corner in read_corners() if corner.name == "tt")


# sizes at and past each limit
@pytest.mark.parametrize("w, l, ok", [
    (2.0, 2.0, True),
    (2.005, 2.005, True),
    (29.995, 29.995, True),
    (1.995, 2.0, False),
    (2.0, 1.995, False),
    (30.0, 30.0, True),
    (30.005, 30.0, False),
    (30.0, 30.005, False),
])
def test_mim_size_limits(w, l, ok):
    print(f"mim w={w} l={l}")
    if ok:
        dev = capacitor.mim(w, l)
        assert (dev.capm.width, dev.capm.height) == (w, l)
    else:
        with pytest.raises(capacitor.CapacitorError) as error:
            capacitor.mim(w, l)
        assert ("w =" in str(error.value)) if w != 2.0 and w != 30.0 else ("l =" in str(error.value))


@pytest.mark.parametrize("w, l, word", [
    ("4", 4.0, "w"), (None, 4.0, "w"), (math.nan, 4.0, "w"), (True, 4.0, "w"), (-4.0, 4.0, "w"),
    (4.0, math.inf, "l"), (4.0, 4.0013, "grid"),
])
def test_mim_garbled_sizes(w, l, word):
    print(f"mim w={w!r} l={l!r}")
    with pytest.raises(capacitor.CapacitorError, match=word):
        capacitor.mim(w, l)


def test_mim_plates(probe):
    dev = capacitor.mim(16.0, 10.0)
    layout, cell = probe.layout_of(dev.canvas)
    capm = probe.region(layout, cell, "capm")
    met3 = probe.region(layout, cell, "met3")
    via3 = probe.region(layout, cell, "via3")
    assert capm.count() == 1 and capm.bbox().width() * layout.dbu == pytest.approx(16.0)
    assert (capm.sized(round(tech.RULES["capm.3"] / layout.dbu)) - met3).is_empty()
    assert (via3 - capm.sized(-round(tech.RULES["capm.4"] / layout.dbu))).is_empty()
    assert not probe.off_grid_points(layout, cell)


# placement refusals
@pytest.mark.parametrize("rows, cols, groups, split, word", [
    (0, 3, {"a": 1}, (), "rows"),
    (2, "3", {"a": 2}, (), "cols"),
    (2, 2, {}, (), "non-empty"),
    (2, 2, {"a": 0}, (), "at least 1"),
    (2, 2, {"a": 1.5}, (), "whole"),
    (2, 2, {"A": 2}, (), "lower-case"),
    (2, 2, {"dummy": 2}, (), "not 'dummy'"),
    (2, 2, {"a": 2}, ("b",), "no group"),
    (2, 2, {"a": 2}, "a", "list of group names"),
    (3, 3, {"a": 3}, ("a",), "even count"),
    (2, 2, {"a": 1, "b": 2}, (), "odd counts"),
    (3, 3, {"a": 1, "b": 3}, (), "odd counts"),
    (2, 2, {"a": 4, "b": 2}, (), "do not fit"),
])
def test_place_refuses(rows, cols, groups, split, word):
    print(f"place {rows} x {cols} {groups} split={split!r}")
    with pytest.raises(mimarray.ArrayError, match=word):
        mimarray.place(rows, cols, groups, split)


@pytest.mark.parametrize("rows, cols, groups, split", [
    (4, 5, {"a": 10, "b": 10}, ("a", "b")),
    (3, 3, {"a": 4, "b": 3}, ("a",)),
    (3, 3, {"a": 9}, ()),
    (2, 3, {"a": 2, "b": 2}, ("b",)),
    (1, 1, {"a": 1}, ()),
])
def test_place_centres_every_group(rows, cols, groups, split):
    units = mimarray.place(rows, cols, groups, split)
    assert len(units) == rows * cols
    for name, count in groups.items():
        mine = [unit for unit in units if unit.group == name]
        assert len(mine) == count
        row = sum(unit.row for unit in mine) / count
        col = sum(unit.col for unit in mine) / count
        print(f"{rows} x {cols}: group {name} centroid ({row}, {col})")
        assert (row, col) == ((rows - 1) / 2, (cols - 1) / 2)
        halves = [unit.half for unit in mine]
        assert halves.count(2) == (count // 2 if name in split else 0)


def test_place_interleaves_the_c0_array():
    units = mimarray.place(4, 5, {"a": 10, "b": 10}, ("a", "b"))
    rows = ["".join(unit.group for unit in units if unit.row == row) for row in range(4)]
    print("\n".join(rows))
    assert rows == ["ababa", "babab", "babab", "ababa"]


def nets_of_units(layout, cell):
    """(x, y, top net, bottom net) of every capm, from the drawn shapes and the met3 labels."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    capm = l2n.make_layer(layout.layer(*tech.LAYERS["capm"]), "capm")
    met3 = l2n.make_layer(layout.layer(*tech.LAYERS["met3"]), "met3")
    met4 = l2n.make_layer(layout.layer(*tech.LAYERS["met4"]), "met4")
    via3 = l2n.make_layer(layout.layer(*tech.LAYERS["via3"]), "via3")
    text = l2n.make_text_layer(layout.layer(*tech.LAYERS["met3.label"]), "met3_label")
    on_capm = via3 & capm
    on_met3 = via3 - capm
    l2n.register(on_capm, "via3_capm")
    l2n.register(on_met3, "via3_met3")
    for layer in (capm, met3, met4):
        l2n.connect(layer)
    l2n.connect(capm, on_capm)
    l2n.connect(on_capm, met4)
    l2n.connect(met3, on_met3)
    l2n.connect(on_met3, met4)
    l2n.connect(met3, text)
    l2n.extract_netlist()
    units = []
    for polygon in kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["capm"]))).merged().each():
        box = polygon.bbox()
        centre = kdb.DPoint(box.center().x * layout.dbu, box.center().y * layout.dbu)
        top = l2n.probe_net(capm, centre)
        bot = l2n.probe_net(met3, centre)
        units.append((centre.x, centre.y, top.name if top else None, bot.name if bot else None))
    return units


def centroid_faults(layout, cell, groups, split):
    """What breaks the common centroid, the halves or the unit count of each group."""
    units = nets_of_units(layout, cell)
    xs = [x for x, _, _, _ in units]
    ys = [y for _, y, _, _ in units]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    faults = []
    for name, count in groups.items():
        top, bot = f"{name}_top", f"{name}_bot"
        mine = [(x, y, t) for x, y, t, b in units if {t, b} == {top, bot}]
        if len(mine) != count:
            faults.append(f"group {name} has {len(mine)} units, not {count}")
            continue
        point = (sum(x for x, _, _ in mine) / count, sum(y for _, y, _ in mine) / count)
        print(f"group {name}: {count} units, centroid {point[0]:.4f}, {point[1]:.4f}, "
              f"centre {centre[0]:.4f}, {centre[1]:.4f}")
        if max(abs(point[0] - centre[0]), abs(point[1] - centre[1])) > tech.GRID:
            faults.append(f"group {name} centroid is off the centre")
        flipped = sum(1 for _, _, t in mine if t == bot)
        if flipped != (count // 2 if name in split else 0):
            faults.append(f"group {name} has {flipped} units with the top plate on {bot}")
    others = [(t, b) for _, _, t, b in units if (t, b) != (mimarray.DUMMY, mimarray.DUMMY)
              and not any({t, b} == {f"{name}_top", f"{name}_bot"} for name in groups)]
    if others:
        faults.append(f"units on other nets: {others[:3]}")
    return faults


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_signed_off_arrays_are_common_centroid(probe, name):
    options = ARRAYS[name]
    layout, cell = probe.layout_of(CELLS[name]().canvas, name)
    assert centroid_faults(layout, cell, options["groups"], options["split"]) == []
    assert not probe.off_grid_points(layout, cell)


def test_a_moved_unit_breaks_the_centroid(probe):
    options = ARRAYS["mimarray_c0"]
    units = mimarray.ring_units(options["rows"], options["cols"],
                                mimarray.place(options["rows"], options["cols"], options["groups"], options["split"]))

    # Swap one unit of group a with its b neighbour on the right
    first = next(index for index, unit in enumerate(units) if unit.group == "a" and units[index + 1].group == "b")
    a, b = units[first], units[first + 1]
    units[first] = mimarray.Unit(a.row, a.col, b.group, b.half)
    units[first + 1] = mimarray.Unit(b.row, b.col, a.group, a.half)
    array = mimarray.draw(options["w"], options["l"], units, options["groups"])
    layout, cell = probe.layout_of(array.canvas, "moved")
    faults = centroid_faults(layout, cell, options["groups"], options["split"])
    print(faults)
    assert "group a centroid is off the centre" in faults
    assert "group b centroid is off the centre" in faults


def test_a_flipped_unit_breaks_the_halves(probe):
    options = ARRAYS["mimarray_small"]
    units = mimarray.ring_units(options["rows"], options["cols"],
                                mimarray.place(options["rows"], options["cols"], options["groups"], options["split"]))
    index = next(index for index, unit in enumerate(units) if unit.group == "a" and unit.half == 2)
    units[index] = mimarray.Unit(units[index].row, units[index].col, "a", 1)
    layout, cell = probe.layout_of(mimarray.draw(options["w"], options["l"], units, options["groups"]).canvas)
    faults = centroid_faults(layout, cell, options["groups"], options["split"])
    print(faults)
    assert faults == ["group a has 1 units with the top plate on a_bot"]


def test_hand_value_at_one_point():
    # 10 units of 15.7 um: 2 fF/um2 times (15.7 + 0.15) squared
    assert characterize.hand_capacitance(15.7, 15.7, 10) == pytest.approx(10 * 2e-15 * 15.85 ** 2, rel=1e-12, abs=0)
    assert characterize.hand_capacitance(6.0, 4.0, 3) == pytest.approx(3 * 2e-15 * 6.15 * 4.15, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, word", [
    (".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n", "sw_cap_mim_dw"),
    (".param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n", "sw_cap_mim_ca"),
    (".param sw_cap_mim_ca = {two+corner_factor*0.0}\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*0.0}\n",
     "sw_cap_mim_ca"),
])
def test_kit_parameters_must_be_read(tmp_path, text, word):
    path = tmp_path / "parameters_cap_nom.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match=word):
        characterize.kit_mim(path)
    with pytest.raises(SpiceError, match="cannot read"):
        characterize.kit_mim(tmp_path / "missing.spice")


def test_missing_or_foreign_netlist_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="cannot read .*none.spice"):
        characterize.measure("mimarray_small", tmp_path / "none.spice", TT, tmp_path / "run")
    other = tmp_path / "other.spice"
    other.write_text(".subckt mimarray_small a_top a_bot b_top b_bot dummy vss\nc1 a_top a_bot 1p\n.ends\n")
    with pytest.raises(SpiceError, match="no MIM unit lies between a_top and a_bot"):
        characterize.measure("mimarray_small", other, TT, tmp_path / "run")
    other.write_text(".subckt mimarray_small a_top a_bot dummy vss\n"
                     "x1 a_top a_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=4\n.ends\n")
    with pytest.raises(SpiceError, match="no port b_top, b_bot"):
        characterize.measure("mimarray_small", other, TT, tmp_path / "run")
    other.write_text(".subckt nokit_array a_top a_bot b_top b_bot dummy vss\n.ends\n")
    with pytest.raises(SpiceError, match="no .subckt mimarray_small"):
        characterize.measure("mimarray_small", other, TT, tmp_path / "run")


def test_garbled_wiring_capacitor_is_refused(tmp_path):
    netlist = tmp_path / "mimarray_small.spice"
    netlist.write_text(".subckt mimarray_small a_top a_bot b_top b_bot dummy vss\nCw0 a_top a_bot 1.5f\n.ends\n")
    with pytest.raises(SpiceError, match="value '1.5f'"):
        characterize.wiring(netlist, "mimarray_small")


def test_extracted_groups_against_the_hand_value(tmp_path, extracted):
    folder = extracted(*ARRAYS)
    for name, options in ARRAYS.items():
        results = characterize.measure(name, folder / f"{name}.spice", TT, tmp_path / name)
        for group, (count, units, total) in results.items():
            wanted = options["groups"][group]
            hand = characterize.hand_capacitance(options["w"], options["l"], wanted)
            print(f"{name} {group}: {count} units, {units * 1e12:.4f} pF, {total * 1e12:.4f} pF between the plates, "
                  f"hand {hand * 1e12:.4f} pF")
            assert count == wanted
            assert units == pytest.approx(hand, rel=0.02, abs=0)
            if name == "mimarray_c0":
                assert total == pytest.approx(hand, rel=0.02, abs=0)

            # The AC reading is the units plus the extracted wiring between the two plates
            plates = tuple(sorted((f"{group}_top", f"{group}_bot")))
            wire = characterize.wiring(folder / f"{name}.spice", name)[plates]
            print(f"{name} {group}: wiring between the plates {wire * 1e15:.2f} fF")
            assert total == pytest.approx(units + wire, rel=1e-4, abs=0)


def test_a_lost_unit_is_caught(tmp_path, extracted):
    folder = extracted("mimarray_c0")
    text = (folder / "mimarray_c0.spice").read_text()
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith("X") and " b_top b_bot " in f" {line} ")
    del lines[index]
    netlist = tmp_path / "mimarray_c0.spice"
    netlist.write_text("\n".join(lines) + "\n")
    results = characterize.measure("mimarray_c0", netlist, TT, tmp_path / "run")
    count, units, total = results["b"]
    hand = characterize.hand_capacitance(15.7, 15.7, 10)
    print(f"b with a lost unit: {count} units, {total * 1e12:.4f} pF against {hand * 1e12:.4f} pF")
    assert count == 9
    assert total != pytest.approx(hand, rel=0.02, abs=0)


def test_passive_corners_move_the_units(tmp_path, extracted):
    folder = extracted("mimarray_small")
    high = Corner("high", "tt", 1.8, 27, "high", "high")
    low = Corner("low", "tt", 1.8, 27, "low", "low")
    values = {corner.name: characterize.measure("mimarray_small", folder / "mimarray_small.spice", corner,
                                                tmp_path / corner.name)["b"][1]
              for corner in (high, TT, low)}
    print(values)
    # cap high: 2.23 fF/um2 and 0.245 um of width correction
    assert values["high"] == pytest.approx(3 * 2.23e-15 * 6.245 * 4.245, rel=1e-3, abs=0)
    assert values["low"] < values["tt"] < values["high"]


def test_committed_schematics_are_the_generated_ones():
    for file, text in schematics.views().items():
        print(f"xschem/{file}")
        assert (ROOT / "xschem" / file).read_text() == text, \
            f"xschem/{file} differs from salve/schematics.py: run python -m salve.schematics"


@pytest.mark.parametrize("name", sorted(ARRAYS))
def test_schematic_netlist_holds_every_unit_alone(name):
    netlist = ROOT / "build" / "spice" / f"{name}.spice"
    assert netlist.is_file(), f"no {netlist.relative_to(ROOT)}: build the views first (make views)"
    cells = subcircuits(netlist.read_text())
    for group, count in ARRAYS[name]["groups"].items():
        units, plain = capacitors_between(cells, name, (f"{group}_top", f"{group}_bot"))
        print(f"{name} {group}: {len(units)} units in the schematic")
        assert len(units) == count and not plain


@pytest.mark.parametrize("w, ok", [(1.995, False), (2.005, True), (29.995, True), (30.005, False)])
def test_array_unit_size_limits(w, ok):
    print(f"mimarray unit {w} um")
    if ok:
        mimarray.mimarray(w, 2.0, 1, 2, {"a": 2})
    else:
        with pytest.raises(capacitor.CapacitorError, match="w ="):
            mimarray.mimarray(w, 2.0, 1, 2, {"a": 2})


def test_mismatch_spread_against_the_hand_value(tmp_path, extracted):
    folder = extracted("mimarray_c0")
    samples = characterize.mismatch("mimarray_c0", folder / "mimarray_c0.spice", characterize.SAMPLES, tmp_path)
    mean, sigma = characterize.ratio_spread("mimarray_c0", samples)
    hand = characterize.hand_ratio_sigma(15.7, 15.7, 10, 10)
    print(f"a / b - 1 over {len(samples)} samples: mean {100 * mean:+.4f}%, sigma {100 * sigma:.4f}%, "
          f"hand {100 * hand:.4f}%")

    # 4.7e-3 um over 15.85 um for one unit, sqrt(1/10 + 1/10) for the ratio
    assert hand == pytest.approx(4.7e-3 / 15.85 * math.sqrt(0.2), rel=1e-9, abs=0)
    assert len({sample["a"] for sample in samples}) == len(samples)
    assert sigma == pytest.approx(hand, rel=0.35, abs=0)
    assert abs(mean) < 3 * hand / math.sqrt(len(samples) / 2)


@pytest.mark.parametrize("pairs, expected", [
    (((1.001, 1.0), (1.0, 1.0)), (0.001, 0.0)),
    (((1.0, 1.001), (1.0, 1.0)), (1 / 1.001 - 1, 0.0)),
])
def test_ratio_spread_takes_the_first_group_over_the_second(pairs, expected):
    samples = [{"a": a * 10, "b": b * 10} for a, b in pairs]
    mean, sigma = characterize.ratio_spread("mimarray_c0", samples)
    print(f"{samples}: mean {mean:.7f}, sigma {sigma:.7f}")
    assert mean == pytest.approx(sum(expected) / 2, rel=1e-6, abs=0)
    assert sigma == pytest.approx(abs(expected[0] - expected[1]) / math.sqrt(2), rel=1e-6, abs=0)


def test_ratio_spread_needs_two_samples():
    with pytest.raises(SpiceError, match="1 mismatch samples give no spread"):
        characterize.ratio_spread("mimarray_c0", [{"a": 1.0, "b": 1.0}])


@pytest.mark.parametrize("text", ["+ sw_mm_dummy = 1e-3\n", "+ sw_mm_cmim = x\n"])
def test_kit_mismatch_must_be_read(tmp_path, text):
    path = tmp_path / "models_global.spice"
    path.write_text(text)
    with pytest.raises(SpiceError, match="no sw_mm_cmim"):
        characterize.kit_mim_mismatch(path)
    with pytest.raises(SpiceError, match="cannot read"):
        characterize.kit_mim_mismatch(tmp_path / "missing.spice")
