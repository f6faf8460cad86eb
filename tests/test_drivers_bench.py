"""Driver timing bench tests"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from netlists import ideal_header, parameter_copy, run_bench

from salve.benches import core, drivers
from salve.spice import SpiceError, run_ngspice
from salve.waveform import BLOCK, GAP, PATHS, Waveform

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "ideal_cs_filter.spice"
NS = 1e-9
PS = 1e-12

MEMBERS = {"pha_p": ["xca1", "xca2"], "pha_n": ["xca3", "xca4"], "phb_p": ["xcb1", "xcb2"], "phb_n": ["xcb3", "xcb4"]}
FIGURES = ["gap_within_ps", "gap_within_ps", "gap_between_ps", "gap_between_ps", "input_gap_ps"]

# Delay lines on the plus and minus gates of the ideal netlist, in ps
DELAYS = {"plus_late": (30, 10), "minus_late": (10, 30)}


def parsed(done):
    """[(name, value)] from a bench's standard output, every line of which must be 'name = number'."""
    found = []
    for line in done.stdout.splitlines():
        match_line = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match_line, f"unparsed line {line!r}"
        found.append((match_line[1], float(match_line[2])))
    return found


def made_up_crossings(cycle, times):
    """Crossings for every gate and input: the ideal times, with some moved by {(signal, edge, number): shift}."""
    crossings = {}
    for number, transition in enumerate(cycle):
        edges = (("fall", transition.off, transition.fall), ("rise", transition.on, transition.rise))
        for edge, phase, moment in edges:
            for signal in MEMBERS[phase] + [phase]:
                crossings[drivers.crossing_name(signal, edge, number)] = moment + times.get((signal, edge, number), 0)
    return crossings


# Cycle

def test_cycle_has_every_hand_over():
    cycle = drivers.transitions(BLOCK, 1)
    t0 = BLOCK.window_start("a", 1)
    print(f"{len(cycle)} transitions from {t0 / NS:g} ns")
    assert len(cycle) == 16
    assert [transition.path for transition in cycle if transition.within] == ["a"] * 7 + ["b"] * 7
    between = [transition for transition in cycle if not transition.within]
    assert [(transition.off, transition.on) for transition in between] == [("pha_n", "phb_p"), ("phb_n", "pha_p")]
    assert [transition.rise for transition in between] == pytest.approx([t0 + 20 * NS + GAP / 2,
                                                                         t0 + 40 * NS + GAP / 2])
    for transition in cycle:
        assert transition.rise - transition.fall == pytest.approx(GAP)
        assert transition.off != transition.on


# Gap arithmetic

@pytest.mark.parametrize("falls, rises, gap", [
    ((0, 30), (50, 20), -10),
    ((30, 0), (20, 50), -10),
    ((5, 0), (5.01, 40), 0.01),
    ((0, 5.01), (40, 5), -0.01),
])
def test_gap_is_first_rise_less_last_fall(falls, rises, gap):
    cycle = drivers.transitions(Waveform(), 1)[:1]
    times = {("xca1", "fall", 0): falls[0] * PS, ("xca2", "fall", 0): falls[1] * PS,
             ("xca3", "rise", 0): rises[0] * PS, ("xca4", "rise", 0): rises[1] * PS}
    found = drivers.transition_gaps(cycle, made_up_crossings(cycle, times), MEMBERS)
    print(f"falls {falls} ps, rises {rises} ps: gap {found[0] / PS:.4f} ps")
    assert found == [pytest.approx(gap * PS, abs=1e-6 * PS)]
    assert (found[0] > 0) == (gap > 0)


@pytest.mark.parametrize("order", ["first", "last"])
def test_figures_take_the_least_gap_of_each_path(order):
    cycle = drivers.transitions(BLOCK, 1)
    gate_gaps = [40 * PS] * len(cycle)
    within = {path: [number for number, transition in enumerate(cycle) if transition.within and transition.path == path]
              for path in PATHS}
    between = [number for number, transition in enumerate(cycle) if not transition.within]
    pick = 0 if order == "first" else -1
    gate_gaps[within["a"][pick]] = 12 * PS
    gate_gaps[within["b"][-1 - pick]] = -3 * PS
    gate_gaps[between[0]], gate_gaps[between[1]] = (45 * PS, 44 * PS) if order == "first" else (44 * PS, 45 * PS)
    input_gaps = [50 * PS] * len(cycle)
    input_gaps[pick] = 49 * PS
    found = drivers.figures(cycle, gate_gaps, input_gaps)
    print(found)
    assert [name for name, _ in found] == FIGURES
    expected = [12, -3, 45, 44, 49] if order == "first" else [12, -3, 44, 45, 49]
    assert [value for _, value in found] == pytest.approx(expected)


def test_gap_from_made_up_crossings_of_a_whole_cycle():
    # The last fall of pha_p before path B is 7 ps late on one of its two gates, and one gate of phb_p rises 4 ps early
    cycle = drivers.transitions(BLOCK, 1)
    last_plus = max(number for number, transition in enumerate(cycle) if transition.off == "pha_p")
    times = {("xca2", "fall", last_plus): 7 * PS, ("xcb1", "rise", 7): -4 * PS}
    crossings = made_up_crossings(cycle, times)
    found = drivers.figures(cycle, drivers.transition_gaps(cycle, crossings, MEMBERS),
                            drivers.transition_gaps(cycle, crossings, {phase: [phase] for phase in MEMBERS}))
    print(found)
    assert cycle[7].on == "phb_p"
    assert [value for _, value in found] == pytest.approx([GAP / PS - 7, GAP / PS, GAP / PS - 4, GAP / PS, GAP / PS])


# Commutators from the netlist

def test_commutators_found_by_their_enable():
    found = drivers.commutators(IDEAL)
    print(found)
    assert found == MEMBERS


def test_commutators_found_with_en_first(tmp_path):
    text = IDEAL.read_text().replace(".subckt ideal_commutator a b en ", ".subckt ideal_commutator en a b ")
    text, count = re.subn(r"(?m)^(xc[ab]\d) (\w+) (\w+) (ph[ab]_[pn]) ", r"\1 \4 \2 \3 ", text)
    assert count == 8
    netlist = tmp_path / "en_first.spice"
    netlist.write_text(text)
    assert drivers.commutators(netlist) == MEMBERS


def test_commutator_without_a_gate_net_is_refused(tmp_path):
    netlist = tmp_path / "no_gate.spice"
    ports = " ".join(core.PORTS)
    netlist.write_text("\n".join([
        ".subckt plain a b en vdd vss", "r1 a b 1k", ".ends",
        f".subckt cs_filter {ports}",
        *[f"x{index} a{index} b{index} {phase} vdd vss plain" for index, phase in enumerate(MEMBERS)],
        ".ends", ""]))
    with pytest.raises(SpiceError, match="x0 has its en port on pha_p, but its cell plain has no switch gate net gn"):
        drivers.commutators(netlist)


# Bench on the ideal netlist

@pytest.fixture(scope="module")
def delayed_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drivers")
    header_path = ideal_header(folder)
    cases = {"direct": IDEAL}
    for name, (plus, minus) in DELAYS.items():
        cases[name] = parameter_copy(IDEAL, folder, name, {"delay_p": f"{plus}p", "delay_n": f"{minus}p"})

    def run(name):
        done = run_bench("drivers", folder / name, cases[name], header_path)
        print(f"drivers on the {name} case: exit {done.returncode}\n{done.stderr}{done.stdout}")
        assert done.returncode == 0, done.stderr
        return name, parsed(done)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(run, cases))


@pytest.mark.parametrize("case", ["direct", *DELAYS])
def test_gaps_through_unequal_delay_lines(delayed_runs, case):
    # A plus gate late by d turns the plus-to-minus gaps down by d and the minus-to-plus gaps up by d
    plus, minus = DELAYS.get(case, (0, 0))
    gap = GAP / PS
    to_minus, to_plus = gap + minus - plus, gap + plus - minus
    hand = [min(to_minus, to_plus)] * 2 + [to_plus] * 2 + [gap]
    found = delayed_runs[case]
    print(f"{case}: {found}, hand {hand}")
    assert [name for name, _ in found] == FIGURES
    assert [value for _, value in found] == [pytest.approx(value, abs=1.0) for value in hand]


# Refusals

def bench_fails(tmp_path, message, netlist=IDEAL, **changes):
    done = run_bench("drivers", tmp_path / "run", netlist, ideal_header(tmp_path), **changes)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr)


def test_phase_that_drives_no_commutator_fails(tmp_path):
    netlist = tmp_path / "idle.spice"
    text = IDEAL.read_text()
    assert text.count(" phb_n vdd vss ideal_commutator") == 2
    netlist.write_text(text.replace(" phb_n vdd vss ideal_commutator", " phb_p vdd vss ideal_commutator"))
    bench_fails(tmp_path, r"phb_n drives no commutator in .*idle\.spice", netlist)


def test_missing_header_fails(tmp_path):
    bench_fails(tmp_path, "SIGNOFF_HEADER is not set", SIGNOFF_HEADER=None)
    bench_fails(tmp_path, "SIGNOFF_HEADER names .*nothere.spice, which is not a file",
                SIGNOFF_HEADER=tmp_path / "nothere.spice")


def test_missing_netlist_fails(tmp_path):
    bench_fails(tmp_path, "SIGNOFF_NETLIST names .*nothere.spice, which is not a file",
                SIGNOFF_NETLIST=tmp_path / "nothere.spice")
    bench_fails(tmp_path, "SIGNOFF_NETLIST is not set", SIGNOFF_NETLIST=None)


def test_gate_that_never_switches_fails(tmp_path):
    # Hold every commutator gate at vss, so no crossing exists
    netlist = tmp_path / "stuck.spice"
    text = IDEAL.read_text()
    assert "egate gn vss en vss 1\n" in text
    netlist.write_text(text.replace("egate gn vss en vss 1\n", "egate gn vss en vss 0\n"))
    bench_fails(tmp_path, r"ngspice failed \(.*meas tran xca1_fall_0 when level_xca1=0\.5 fall=1", netlist)


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(IDEAL.read_text().replace("ca pa1 pa2 {ideal_c0a}",
                                                 "ca pa1 pa2 {ideal_c0a}\nxbroken pa1 pa2 nosuchcell"))
    bench_fails(tmp_path, "drivers, every figure: ngspice failed", netlist)


@pytest.mark.parametrize("garble, message", [
    (lambda text: re.sub(r"(?m)^(xcb3_rise_8\s*=\s*)\S+", r"\1 3.1e-08x", text),
     r"xcb3_rise_8 = '3\.1e-08x' is not a number"),
    (lambda text: re.sub(r"(?m)^pha_n_fall_1\s*=.*$", "", text), "ngspice printed no value for pha_n_fall_1"),
])
def test_garbled_output_fails(tmp_path, monkeypatch, capsys, garble, message):
    def garbled_run(*args, **kwargs):
        return garble(run_ngspice(*args, **kwargs))

    monkeypatch.setattr(drivers, "run_ngspice", garbled_run)
    monkeypatch.setenv("SIGNOFF_HEADER", str(ideal_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(IDEAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert core.main("drivers", drivers.measure) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert re.search(rf"error: drivers: drivers, the (rise|fall) of v\(\S+\) near \S+ ns: {message}", captured.err)
