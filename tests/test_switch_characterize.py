"""Switch characterisation tests"""

import csv
import math
import subprocess
import sys
from pathlib import Path

import pytest

from salve.characterize import switch
from salve.spice import Corner, SpiceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PLAN_RON = 1470 / 5


def test_waves_refuse_a_garbled_row(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text(" time v(en) v(xedge.gn)\n 0 0 0\n 1e-12 0.1 0\n 2e-12 0.2 #\n")
    with pytest.raises(SpiceError, match="line 4 .* is not 3 numbers"):
        switch.read_waves(path, ["v(en)", "v(xedge.gn)"], "tgate_n5 at tt")
    path.write_text(" time v(en)\n 0 0\n 1e-12 0.1\n")
    with pytest.raises(SpiceError, match="expected time v\\(en\\) v\\(xedge.gn\\)"):
        switch.read_waves(path, ["v(en)", "v(xedge.gn)"], "tgate_n5 at tt")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="tgate_n5 .*no netlist at"):
        switch.check_netlist(tmp_path / "tgate_n5.spice", "tgate_n5")


@pytest.mark.parametrize("case, message", [
    ("switch_other_cell.spice", r"has no \.subckt tgate_n5 \(subcircuits found: tgate_n2\)"),
    ("switch_swapped_ports.spice", "has ports 'a b en vss vdd', expected 'a b en vdd vss'"),
])
def test_netlist_without_the_subckt_is_refused(case, message):
    with pytest.raises(SpiceError, match=message):
        switch.check_netlist(CASES / case, "tgate_n5")


def test_netlist_with_continued_ports_is_accepted():
    assert switch.check_netlist(CASES / "switch_continued_ports.spice", "tgate_n5")


def test_command_fails_on_a_missing_netlist(tmp_path):
    done = subprocess.run([sys.executable, "-m", "salve.characterize.switch", "--cells", "tgate_n5", "--corners", "tt",
                           "--netlist-dir", str(tmp_path / "none"), "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0
    assert "tgate_n5" in done.stderr and "no netlist" in done.stderr
    assert not (tmp_path / "out" / "switch.md").exists()


def edge(times, centre, rising, vdd=1.8, width=10e-12):
    ramp = [1 / (1 + math.exp(-(time - centre) / width)) for time in times]
    return [vdd * (value if rising else 1 - value) for value in ramp]


@pytest.mark.parametrize("en_edge", ["rise", "fall"])
@pytest.mark.parametrize("gp_late, expected", [(30e-12, 30.0), (-30e-12, -30.0)])
def test_skew_sign(en_edge, gp_late, expected):
    times = [index * 1e-12 for index in range(2001)]
    gn = edge(times, 1e-9, en_edge == "rise")
    gp = edge(times, 1e-9 + gp_late, en_edge != "rise")
    skew = switch.gate_skew(times, gn, gp, 0.9, en_edge, after=0.5e-9) * 1e12
    print(f"en {en_edge}, gp {gp_late * 1e12:+.0f} ps: skew {skew:+.3f} ps")
    assert skew == pytest.approx(expected, abs=0.05)


def test_ron_cross_check_has_a_table_of_its_own():
    corner = Corner("tt", "tt", 1.8, 27)
    figures = {"ron_0v5": 328.4, "ron_half_vdd": 1927.0, "delay_en_gn_rise": 123.6, "delay_en_gn_fall": 141.8,
               "ron_rc_0v5": 328.1}
    text = switch.markdown({("tgate_n5", corner): figures}, [corner], "build/extracted")
    print(text)

    # Split the tables at their headings
    main, cross = text.split("## Ron cross-check")
    main_rows = [line for line in main.splitlines() if line.startswith("| tgate_n5 ")]
    assert main_rows == ["| tgate_n5 | tt | 328 | 1927 | 123.6 | 141.8 | n/a | n/a |"]
    assert "| cell | corner | signal (V) | Ron DC (ohm) | Ron RC (ohm) | difference (%) |" in cross
    assert "| tgate_n5 | tt | 0.5 | 328.4 | 328.1 | -0.1 |" in cross


def test_crossing_that_never_happens_is_refused():
    times = [index * 1e-12 for index in range(100)]
    with pytest.raises(ValueError, match="never rises"):
        switch.crossing(times, [0.0] * 100, 0.9, "rise")


def run_at_tt(cell, netlists, out):
    done = subprocess.run([sys.executable, "-m", "salve.characterize.switch", "--cells", cell, "--corners", "tt",
                           "--netlist-dir", str(netlists), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    print(done.stdout)
    assert done.returncode == 0
    return done


def test_tgate_n5_ron_at_tt(tmp_path, extracted):
    out = tmp_path / "out"
    done = run_at_tt("tgate_n5", extracted("tgate_n5"), out)

    # Compare the two Ron figures
    with open(out / "switch.csv", newline="") as handle:
        rows = {row["figure"]: row for row in csv.DictReader(handle)}
    direct = float(rows["ron_0v5"]["value"])
    timed = float(rows["ron_rc_0v5"]["value"])
    print(f"Ron at 0.5 V: {direct:.1f} ohm from DC, {timed:.1f} ohm from RC, plan {PLAN_RON:.0f} ohm")
    assert "not subtracted" in rows["ron_rc_0v5"]["note"]
    assert timed == pytest.approx(direct, rel=0.10)
    assert direct == pytest.approx(PLAN_RON, rel=0.35)
    assert timed == pytest.approx(PLAN_RON, rel=0.35)
    assert (out / "switch.md").read_text() == done.stdout


@pytest.mark.parametrize("own, meas, ok", [
    (100.0, 100.99, True),
    (100.99, 100.0, True),
    (100.0, 101.01, False),
    (101.01, 100.0, False),
])
def test_edge_agreement_limit(own, meas, ok):
    if ok:
        switch.check_agreement(own, meas, "tgate_np at tt, skew")
    else:
        with pytest.raises(SpiceError, match="tgate_np at tt, skew: .* from .meas"):
            switch.check_agreement(own, meas, "tgate_np at tt, skew")


def test_tgate_np_edges_at_tt(tmp_path, extracted):
    out = tmp_path / "out"
    done = run_at_tt("tgate_np", extracted("tgate_np"), out)

    # Compare the edge code with .meas on the same run
    with open(out / "switch.csv", newline="") as handle:
        rows = {row["figure"]: float(row["value"]) for row in csv.DictReader(handle)}
    for name in switch.MEASURED:
        print(f"{name}: {rows[name]:.2f} ps, .meas {rows[name + '_meas']:.2f} ps")
        assert rows[name] == pytest.approx(rows[name + "_meas"], abs=1.0)
    assert 50 < rows["delay_en_gn_rise"] < 500
    assert 50 < rows["delay_en_gn_fall"] < 500
