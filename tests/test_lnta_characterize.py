"""LNTA mismatch characterisation tests"""

import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from salve.characterize import lnta
from salve.characterize.matched import NFET, PFET, kit_vth_law
from salve.spice import SpiceError, read_corners

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "spice" / "lnta.spice"
TT = next(corner for corner in read_corners() if corner.name == "tt")

TOP = """.subckt lnta vdd vss inp inn outp outn vcm
Xpair dpp dpn gp gn vdd vdd ccpair_p160
Xbleed vbb dpp dpn vss mirror_nb
Xsink vbn snp snn vss mirror_ns
XMcmp snp cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=6
XMcmn snn cmfb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=6
XCcp gp inp sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=3
.ends
"""
CHILDREN = {
    "ccpair_p160": """.subckt ccpair_p160 da db ga gb s body
XM_a da ga s body sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=32
XM_b db gb s body sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=32
.ends
""",
    "mirror_nb": """.subckt mirror_nb in out1 out2 rail
XM_ref in in rail rail sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=2
XM_out1 out1 in rail rail sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=16
XM_out2 out2 in rail rail sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=16
.ends
""",
    "mirror_ns": """.subckt mirror_ns in out1 out2 rail
XM_ref in in rail rail sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=4
XM_out1 out1 in rail rail sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=12
XM_out2 out2 in rail rail sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=12
.ends
""",
}


def netlists(folder, inline=tuple(CHILDREN), own=(), top=TOP):
    """Write a device-only lnta with the children inline in lnta.spice or in their own files; return folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = "* device-only lnta, written by netlists() in tests/test_lnta_characterize.py\n"
    (folder / "lnta.spice").write_text(header + top + "".join(CHILDREN[cell] for cell in inline))
    for cell in own:
        (folder / f"{cell}.spice").write_text(CHILDREN[cell])
    return folder


def printed(copies, values=None):
    """What ngspice would print for the copies: offset +1 uA, vcm 0.5 V, supply 0.8 mA, |I| 1.02 and 1 mA."""
    lines = []
    for copy in copies:
        own = {f"offset_{copy}": "1e-6", f"cm_{copy}": "0.5", f"supply_{copy}": "8e-4", f"gmp_{copy}": "1.02e-3",
               f"gmn_{copy}": "1e-3"}
        own.update((values or {}).get(copy, {}))
        lines += [f"{name} = {value}" for name, value in own.items()]
    return "\n".join(lines) + "\n"


# Netlist
def test_children_inline_are_not_included(tmp_path):
    design = lnta.load(netlists(tmp_path))
    print({name: (prefix, [instance.name for instance in instances])
           for name, (prefix, instances) in design.devices.items()})
    assert design.includes == ()
    assert design.devices["pair M_a"][0] == "xpair."
    assert [instance.name for instance in design.devices["bleeder out2"][1]] == ["xm_out2"]
    assert design.devices["CMFB sink on snn"][0] == ""
    assert design.devices["sink out1"][1][0].m == 12


def test_children_come_from_their_own_netlists(tmp_path):
    folder = netlists(tmp_path, inline=("mirror_nb", "mirror_ns"), own=("ccpair_p160",))
    design = lnta.load(folder)
    print(f"includes: {design.includes}")
    assert design.includes == (folder / "ccpair_p160.spice",)


def test_missing_child_netlist_is_refused(tmp_path):
    folder = netlists(tmp_path, inline=("mirror_nb", "mirror_ns"))
    with pytest.raises(SpiceError, match=r"ccpair_p160, a cell of lnta: no netlist at .*ccpair_p160\.spice"):
        lnta.load(folder)


@pytest.mark.parametrize("old, new, message", [
    ("outp outn vcm", "outn outp vcm", "has ports 'vdd vss inp inn outn outp vcm'"),
    ("XMcmp snp cmfb", "XMcmp snp vbn", "no transistor with its gate on cmfb between snp and vss"),
    ("Xsink vbn snp snn vss mirror_ns", "Xsink vbn snp snn vss mirror_ns\nXsink2 vbn snp snn vss mirror_ns",
     "instances mirror_ns 2 times, expected once"),
    ("L=0.5 W=1 nf=1 m=6\nXMcmn", "L=0.5 W=1u nf=1 m=6\nXMcmn", "cannot read w=1u"),
    ("Xbleed vbb dpp dpn vss mirror_nb\n", "", "instances no mirror_nb"),
])
def test_netlist_that_differs_from_the_design_is_refused(tmp_path, old, new, message):
    assert old in TOP
    with pytest.raises(SpiceError, match=message):
        lnta.load(netlists(tmp_path, top=TOP.replace(old, new, 1)))


# Parsing
def test_mismatch_deck_and_figures(tmp_path, monkeypatch):
    decks = []

    def fake(folder, deck, context, name="deck", outputs=()):
        decks.append(deck)
        return printed(["xs0", "xs1"], {"xs1": {"offset_xs1": "-2.5e-6", "gmn_xs1": "1.05e-3"}})

    monkeypatch.setattr(lnta, "run_ngspice", fake)
    folder = netlists(tmp_path, inline=("mirror_nb", "mirror_ns"), own=("ccpair_p160",))
    figures = lnta.mismatch(lnta.load(folder), TT, 2, tmp_path / "run")
    print(figures)
    assert figures["xs0"] == pytest.approx({"offset": 1e-6, "imbalance": 0.02, "vcm": 0.5, "supply": 8e-4})
    assert figures["xs1"]["offset"] == -2.5e-6
    assert figures["xs1"]["imbalance"] == pytest.approx(1.02 / 1.05 - 1)

    # Each copy has its own meters, joined at a node of its own with only a capacitor to ground
    deck = decks[0]
    assert ".option seed=1" in deck and f'.include "{folder / "ccpair_p160.spice"}"' in deck
    for copy in ("xs0", "xs1"):
        assert f"vm_{copy}_outp outp_{copy} hold_{copy} 0" in deck
        assert f"vm_{copy}_outn outn_{copy} hold_{copy} 0" in deck
        assert f"c_{copy} hold_{copy} 0 1" in deck
        assert f"hold_{copy} 0 vcm" not in deck
        assert f"{copy} vdd_{copy} 0 inp inn outp_{copy} outn_{copy} vcm_{copy} lnta" in deck
    assert "vinn inn 0 dc 0.9 ac 0.5 180" in deck and "ac lin 1 10000000 10000000" in deck


@pytest.mark.parametrize("values, message", [
    ({"offset_xs1": "#garbled"}, "offset current of xs1: offset_xs1 = '#garbled' is not a number"),
    ({"gmp_xs1": "nan"}, "gmp_xs1 = 'nan' is not a number"),
    ({"gmn_xs1": "0"}, "Gm imbalance of xs1"),
    ({"cm_xs1": ""}, "cm_xs1 = '' is not a number"),
])
def test_garbled_ngspice_output_is_refused(tmp_path, monkeypatch, values, message):
    monkeypatch.setattr(lnta, "run_ngspice", lambda *args, **kwargs: printed(["xs0", "xs1"], {"xs1": values}))
    with pytest.raises(SpiceError, match=re.escape(message)):
        lnta.mismatch(lnta.load(netlists(tmp_path)), TT, 2, tmp_path / "run")


def test_missing_ngspice_value_is_refused(tmp_path, monkeypatch):
    text = "\n".join(line for line in printed(["xs0", "xs1"]).splitlines() if not line.startswith("supply_xs0"))
    monkeypatch.setattr(lnta, "run_ngspice", lambda *args, **kwargs: text)
    with pytest.raises(SpiceError, match="supply current of xs0: ngspice printed no value for supply_xs0"):
        lnta.mismatch(lnta.load(netlists(tmp_path)), TT, 2, tmp_path / "run")


# Statistics
@pytest.mark.parametrize("values, expected, index", [
    ([2.0, -5.0], 0.0, 1),
    ([-5.0, 2.0], 0.0, 0),
    ([5.0, -2.0], 0.0, 0),
    ([-2.0, 5.0], 0.0, 1),
    ([0.53, 0.541], 0.535, 1),
    ([0.541, 0.53], 0.535, 0),
])
def test_worst_sample_in_either_order(values, expected, index):
    assert lnta.worst(values, expected) == index


def test_summary():
    samples = {"xs0": {"offset": 1e-6, "imbalance": 0.01, "vcm": 0.53, "supply": 7.9e-4},
               "xs1": {"offset": -3e-6, "imbalance": -0.02, "vcm": 0.54, "supply": 8.3e-4},
               "xs2": {"offset": 2e-6, "imbalance": 0.01, "vcm": 0.535, "supply": 8.0e-4}}
    reference = {"offset": 0.0, "imbalance": 0.0, "vcm": 0.5344, "supply": 7.92e-4}
    table = lnta.summary(samples, reference)
    print(table)
    assert table["offset"][:2] == pytest.approx((0.0, math.sqrt(7) * 1e-6))
    assert table["offset"][2:] == ("xs1", -3e-6)
    assert table["imbalance"][2:] == ("xs1", -0.02)
    assert table["vcm"][2:] == ("xs1", 0.54)
    assert table["supply"][2:] == ("xs1", 8.3e-4)


def test_one_sample_gives_no_spread():
    with pytest.raises(SpiceError, match="1 samples give no spread"):
        lnta.summary({"xs0": {"offset": 0, "imbalance": 0, "vcm": 0.5, "supply": 1e-3}},
                     {"offset": 0, "imbalance": 0, "vcm": 0.5, "supply": 1e-3})


# Formula
def test_formula_is_gm_times_the_kit_threshold_sigma(tmp_path):
    design = lnta.load(netlists(tmp_path))
    operating = {term.name: (1e-3 * (position + 1), 1e-4) for position, term in enumerate(lnta.TERMS)}
    laws = {NFET: kit_vth_law(NFET), PFET: kit_vth_law(PFET)}
    terms = lnta.formula(design, operating, laws)
    print({name: f"{1e6 * values[3]:.3f} uA" for name, values in terms.items()})

    # One line with m > 1 is one draw, so each device has the sigma of one instance
    expected = {"pair M_a": 1e-3 * laws[PFET](0.5, 5), "pair M_b": 2e-3 * laws[PFET](0.5, 5),
                "bleeder out1": 3e-3 * laws[NFET](2, 2), "bleeder out2": 4e-3 * laws[NFET](2, 2),
                "sink out1": 5e-3 * laws[NFET](1, 2), "sink out2": 6e-3 * laws[NFET](1, 2),
                "CMFB sink on snp": 7e-3 * laws[NFET](0.5, 1), "CMFB sink on snn": 8e-3 * laws[NFET](0.5, 1)}
    assert {name: values[3] for name, values in terms.items()} == pytest.approx(expected, rel=1e-12)
    six = list(expected.values())[:6]
    assert lnta.formula_sigma(terms) == pytest.approx(math.sqrt(sum(value ** 2 for value in six)))
    assert lnta.formula_sigma(terms, every=True) == pytest.approx(math.sqrt(sum(v ** 2 for v in expected.values())))


@pytest.mark.parametrize("ratio, ok", [(1.49, True), (1.51, False), (1 / 1.49, True), (1 / 1.51, False)])
def test_agreement_limit(ratio, ok):
    assert lnta.agrees(ratio * 10e-6, 10e-6) is ok


def terms_of(formula_term, left_out_term):
    return {term.name: (0, 0, 0, formula_term if term.formula else left_out_term) for term in lnta.TERMS}


@pytest.mark.parametrize("measured, left_out, count, found", [
    (10e-6, 1e-6, 40, None),
    (16e-6, 1e-6, 40, "Neither the terms left out nor the sample count"),
    (16e-6, 12e-6, 40, "these terms explain the difference"),
    (16e-6, 1e-6, 4, "can come from the sample count alone"),
    (5e-6, 1e-6, 40, "Neither the terms left out nor the sample count"),
])
def test_disagreement_is_explained(measured, left_out, count, found):
    # Six equal formula terms of 10/sqrt(6) uA give 10 uA
    sentences = lnta.disagreement(measured, terms_of(10e-6 / math.sqrt(6), left_out), count)
    print(sentences)
    if found is None:
        assert sentences == []
    else:
        assert "outside a factor 1.5" in sentences[0] and found in sentences[1]


# Command
def test_command_fails_on_a_missing_netlist(tmp_path, capsys):
    out = tmp_path / "out"
    assert lnta.main(["--netlist-dir", str(tmp_path / "none"), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert re.search(r"lnta \(every figure\): no netlist at .*none/lnta\.spice", error)
    assert not (out / "mismatch.md").exists()


@pytest.mark.parametrize("options", [["--corners", "ss_1v62_m40c"], ["--corners", "tt", "ff_1v98_m40c"],
                                     ["--samples", "1"], ["--cells", "mirror_nb"]])
def test_command_refuses_other_runs(tmp_path, options):
    with pytest.raises(SystemExit) as raised:
        lnta.main([*options, "--out", str(tmp_path / "out")])
    assert raised.value.code == 2


def test_real_netlist_with_four_samples(tmp_path):
    if not NETLIST.is_file():
        pytest.skip(f"{NETLIST.relative_to(ROOT)} does not exist; build it with make views")
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, "-m", "salve.characterize.lnta", "--samples", "4", "--netlist-dir",
                           str(NETLIST.parent), "--out", str(out), "--commit", "abc1234"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stderr)
    assert done.returncode == 0
    report = (out / "mismatch.md").read_text()
    assert report == done.stdout
    assert "at commit abc1234" in report and "4 copies in one run of section tt_mm" in report
    for heading in ("## Results", "## Formula of the offset current", "## Run"):
        assert heading in report

    with open(out / "mismatch.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    figures = {(row["sample"], row["figure"]): float(row["value"]) for row in rows}
    assert sorted({row["sample"] for row in rows if row["figure"] == "offset" and row["sample"]}) == \
        ["xs0", "xs1", "xs2", "xs3"]

    # Expect no offset or imbalance from the symmetric schematic without mismatch
    assert abs(figures[("", "offset")]) < 0.01
    assert abs(figures[("", "imbalance")]) < 0.01

    # A sigma from 4 samples is loose, so this catches only a lost scale or a run without mismatch
    sigma = next(row for row in rows if row["figure"] == "offset_sigma")
    print(f"offset sigma {sigma['value']} uA, formula {sigma['formula']} uA")
    assert 0.25 < float(sigma["value"]) / float(sigma["formula"]) < 3
    assert 0.3 < figures[("", "vcm")] < 0.9
    assert 0.1 < figures[("", "supply")] < 5
