"""cs_filter schematic netlist"""

import pathlib
import re

import pytest
from netlists import cards_of, changed_card_differences, child_differences, differences

from salve import cs_filter_schematic
from salve.benches import core
from salve.spice import SpiceError, subcircuits

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "build" / "spice"
NETLIST = SPICE / "cs_filter.spice"
INSTANCES = ROOT / "tests" / "cases" / "cs_filter_instances.spice"
CHILDREN = ("lnta", "ccpair_p160", "mirror_nb", "mirror_ns", "tgate_n2", "tgate_n25", "tgate_n5", "mimarray_c0")


@pytest.fixture(scope="module")
def netlist_text():
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}: build the views first (make views)"
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def expected():
    ports, cards = cards_of(INSTANCES, "cs_filter")
    assert ports == core.PORTS
    print(f"instance list: {len(cards)} cards in {INSTANCES.relative_to(ROOT)}")
    return cards


def write_copy(tmp_path, text):
    path = tmp_path / "cs_filter.spice"
    path.write_text(text)
    return path


def test_schematic_has_the_designed_instances(netlist_text, expected):
    ports, found = cards_of(NETLIST, "cs_filter")
    print(f"netlist: {len(found)} cards, ports {' '.join(ports)}")
    assert ports == core.PORTS
    assert differences(expected, found) == []


def test_child_cells_come_from_their_own_schematics(netlist_text):
    assert child_differences(NETLIST, SPICE, "cs_filter", CHILDREN) == []
    print(f"checked {', '.join(CHILDREN)} against their own netlists")


def test_each_path_commutes_and_resets_its_own_plates(expected):
    # Plus phase straight, minus phase crossed, reset across the plates and to vcm
    for path in ("a", "b"):
        first, second = core.PLATES[path]
        links = {(nets[0], nets[1], nets[2]) for name, (cell, nets, _) in expected.items() if cell == "tgate_n2"
                 and nets[2].startswith(f"ph{path}_")}
        assert links == {("op", first, f"ph{path}_p"), ("on", second, f"ph{path}_p"),
                         ("op", second, f"ph{path}_n"), ("on", first, f"ph{path}_n")}
        resets = {frozenset(nets[:2]) for cell, nets, _ in expected.values() if cell == "tgate_n25"
                  and nets[2] == f"rst{path}"}
        assert resets == {frozenset((first, second)), frozenset((first, "vcm")), frozenset((second, "vcm"))}
        reads = {(nets[0], nets[1]) for cell, nets, _ in expected.values() if cell == "tgate_n5"
                 and nets[2] == f"rd{path}"}
        assert reads == {(first, "outp"), (second, "outn")}
    print("both paths: commutator, reset and readout as drawn")


CHANGES = {
    "phase": ("xca3 op pa2 pha_n ", "xca3 op pa2 phb_n "),
    "plate": ("xrdb2 pb2 outn ", "xrdb2 pb1 outn "),
    "cell": ("xrap pa1 pa2 rsta vdd vss tgate_n25", "xrap pa1 pa2 rsta vdd vss tgate_n5"),
    "missing card": ("xcb4 ", "*xcb4 "),
}


@pytest.mark.parametrize("change", CHANGES)
def test_a_changed_card_is_found(tmp_path, netlist_text, expected, change):
    found_differences = changed_card_differences(tmp_path, netlist_text, *CHANGES[change], "cs_filter", expected)
    print(f"{change}: {found_differences}")
    assert found_differences


def test_a_changed_child_cell_is_found(tmp_path, netlist_text):
    text, count = re.subn(r"(?m)^(XM_sw_n b gn a vss sky130_fd_pr__nfet_01v8 L=0.15) W=1 nf=1 ", r"\1 W=1.5 nf=1 ",
                          netlist_text)
    assert count == 1
    assert child_differences(write_copy(tmp_path, text), SPICE, "cs_filter", CHILDREN) == [
        "tgate_n2 in cs_filter.spice is not the .subckt of tgate_n2.spice"]


def unscaled_transistors(text):
    """(transistor cards, those whose mult is missing or differs from m) over every .subckt of a netlist."""
    cards, unscaled = [], []
    for cell, definitions in subcircuits(text).items():
        for words in definitions[0][1]:
            if not any(re.fullmatch(r"sky130_fd_pr__[np]fet_01v8\w*", word) for word in words):
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            cards.append(f"{cell}/{words[0]}")
            if "mult" not in values or values["mult"] != values.get("m"):
                unscaled.append(f"{cell}/{words[0]}")
    return cards, unscaled


def test_every_transistor_carries_its_mult(netlist_text):
    # The kit scales mismatch by mult, so the sampled schematic must carry it beside m
    cards, unscaled = unscaled_transistors(netlist_text)
    print(f"{len(cards)} transistor cards, {len(unscaled)} without a matching mult: {unscaled}")
    assert cards and unscaled == []


def test_a_transistor_without_mult_is_found(netlist_text):
    text, count = re.subn(r"(?m)^(XM_drv_n_n gn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 .*\n\+ .*) mult=3 ",
                          r"\1 ", netlist_text)
    assert count == 1
    assert unscaled_transistors(text)[1] == ["tgate_n25/xm_drv_n_n"]


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        cards_of(tmp_path / "cs_filter.spice", "cs_filter")


def test_committed_views_are_the_writer_output():
    for file, text in (("cs_filter.sch", cs_filter_schematic.schematic()),
                       ("cs_filter.sym", cs_filter_schematic.symbol())):
        committed = (ROOT / "xschem" / file).read_text()
        assert committed == text, (f"xschem/{file} differs from salve/cs_filter_schematic.py: "
                                   f"run python -m salve.cs_filter_schematic")
