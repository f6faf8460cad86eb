"""LNTA schematic netlist"""

import pathlib
import re

import pytest
from netlists import cards_of as cell_cards, changed_card_differences, differences
from netlists import child_differences as cell_child_differences

from salve import lnta_schematic
from salve.spice import SpiceError

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "build" / "spice"
NETLIST = SPICE / "lnta.spice"
DEVICES = ROOT / "tests" / "cases" / "lnta_devices.spice"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm")
CHILDREN = ("ccpair_p160", "mirror_nb", "mirror_ns")


def cards_of(path):
    return cell_cards(path, "lnta")


def child_differences(path, folder):
    return cell_child_differences(path, folder, "lnta", CHILDREN)


@pytest.fixture(scope="module")
def netlist_text():
    assert NETLIST.is_file(), f"no {NETLIST.relative_to(ROOT)}: build the views first (make views)"
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def expected():
    ports, cards = cards_of(DEVICES)
    assert ports == PORTS
    print(f"device list: {len(cards)} cards in {DEVICES.relative_to(ROOT)}")
    return cards


def write_copy(tmp_path, text):
    path = tmp_path / "lnta.spice"
    path.write_text(text)
    return path


def test_schematic_has_the_designed_devices(netlist_text, expected):
    ports, found = cards_of(NETLIST)
    print(f"netlist: {len(found)} cards, ports {' '.join(ports)}")
    assert ports == PORTS
    assert differences(expected, found) == []


def test_child_cells_come_from_their_own_schematics(netlist_text):
    assert child_differences(NETLIST, SPICE) == []
    print(f"checked {', '.join(CHILDREN)} against their own netlists")


CHANGES = {
    "size": ("XMcmp snp cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ",
             "XMcmp snp cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1.25 nf=1 "),
    "fingers as nf": ("XMcmp snp cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ",
                      "XMcmp snp cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=4 "),
    "resistor length": ("XRbot vcm vss vss sky130_fd_pr__res_high_po_0p35 L=29 ",
                        "XRbot vcm vss vss sky130_fd_pr__res_high_po_0p35 L=29.1 "),
    "drain and source": ("XMncp outp vbnc snp vss", "XMncp snp vbnc outp vss"),
    "capacitor plates": ("XCcp gp inp ", "XCcp inp gp "),
    "device": ("XMsa1 cmfbx outp ta vdd sky130_fd_pr__pfet_01v8_lvt", "XMsa1 cmfbx outp ta vdd sky130_fd_pr__pfet_01v8"),
    "instance name": ("XMcmn snn", "XMcmn2 snn"),
    "missing card": ("XMdpc ", "*XMdpc "),
}


@pytest.mark.parametrize("change", CHANGES)
def test_a_changed_card_is_found(tmp_path, netlist_text, expected, change):
    found_differences = changed_card_differences(tmp_path, netlist_text, *CHANGES[change], "lnta", expected)
    print(f"{change}: {found_differences}")
    assert found_differences


def test_a_changed_child_cell_is_found(tmp_path, netlist_text):
    text, count = re.subn(r"(?m)^(XM_out2 out2 in rail rail sky130_fd_pr__nfet_01v8 L=2) W=2 nf=1 ",
                          r"\1 W=1.9 nf=1 ", netlist_text)
    assert count == 1
    assert child_differences(write_copy(tmp_path, text), SPICE) == ["mirror_nb in lnta.spice is not the .subckt of "
                                                                    "mirror_nb.spice"]


def test_an_unknown_child_cell_is_found(tmp_path, netlist_text):
    text = netlist_text + "\n.subckt stray a b\nR1 a b 1k\n.ends\n"
    assert child_differences(write_copy(tmp_path, text), SPICE) == [
        "lnta.spice defines stray besides the signed-off cells"]


GARBLED = {
    "no subckt": (".subckt lnta ", ".subckt other ", "no .subckt lnta"),
    "no ends": (".ends\n", "\n", "no .ends"),
    "card without a model": ("XMdpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=1 nf=1 ", "XMdpc vbpc ",
                             "cannot read"),
    "size before a net": ("XMdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=2",
                          "XMdnc vbnc vbnc vss L=2 vss sky130_fd_pr__nfet_01v8", "cannot read"),
    "size not a number": ("XMfbb vbb pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 ",
                          "XMfbb vbb pb vdd vdd sky130_fd_pr__pfet_01v8 L=two ", "not a number"),
    "card twice": ("XMfbn ", "XMfbb ", "defined twice"),
    "mult unlike m": ("sd=0 mult=8 m=8\nXMfbn ", "sd=0 mult=1 m=8\nXMfbn ", "mult of 'xmfbb .* differs from its m"),
    "fingers not whole": ("sd=0 mult=8 m=8\nXMfbn ", "sd=0 mult=2.5 m=2.5\nXMfbn ", "m=2.5 is not a whole number"),
    "MF unlike m": ("XCcp gp inp sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=3 m=3",
                    "XCcp gp inp sky130_fd_pr__cap_mim_m3_1 W=29 L=29 MF=2 m=3", "mf of 'xccp .* differs from its m"),
    "estimate not the kit's": ("XMdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * "
                               "0.29'", "XMdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 "
                               "ad='int((nf+1)/2) * W/nf * 0.58'", "ad of 'xmdnc .* not the kit's junction estimate"),
    "part of the estimate": ("XMfbc vbnc pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad='int((2+1)/2) * W * "
                             "0.29 / 2' ", "XMfbc vbnc pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ",
                             "ad of 'xmfbc .* not the kit's junction estimate for 2 fingers"),
    "single-finger estimate on fingers": ("XMfbc vbnc pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 "
                                          "ad='int((2+1)/2) * W * 0.29 / 2' ",
                                          "XMfbc vbnc pb vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 "
                                          "ad='int((nf+1)/2) * W/nf * 0.29' ",
                                          "ad of 'xmfbc .* not the kit's junction estimate for 2 fingers"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_netlist_is_refused(tmp_path, netlist_text, case):
    old, new, word = GARBLED[case]
    text = netlist_text.replace(old, new)
    assert text != netlist_text, f"'{old}' is not in the netlist"
    with pytest.raises(SpiceError, match=word):
        cards_of(write_copy(tmp_path, text))


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="no netlist"):
        cards_of(tmp_path / "lnta.spice")


def test_missing_child_netlist_is_refused(tmp_path, netlist_text):
    with pytest.raises(SpiceError, match="no netlist of ccpair_p160"):
        child_differences(NETLIST, tmp_path)


def test_committed_views_are_the_writer_output():
    for file, text in (("lnta.sch", lnta_schematic.schematic()), ("lnta.sym", lnta_schematic.symbol())):
        committed = (ROOT / "xschem" / file).read_text()
        assert committed == text, f"xschem/{file} differs from salve/lnta_schematic.py: run python -m salve.lnta_schematic"
