"""Bench tests on the ideal netlist"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from netlists import ideal_header, parameter_copy, run_bench

from salve import transfer
from salve.benches import core, gain, match, rejection
from salve.characterize import response
from salve.spice import SpiceError, model_cards, read_values, run_ngspice
from salve.waveform import PATHS, Waveform, WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "ideal_cs_filter.spice"
MIM_UNITS = CASES / "cs_filter_mim_units.spice"

GM = 2e-3
C0 = {"a": 5e-12, "b": 4.5e-12}
COUPLING = 2e-12
GATE = 0.2e-12
SUPPLY_MA = 1.8 / 1.8e3 * 1e3
HANDOVER_CP = 50e-15


def case_netlist(folder, name, **values):
    """A copy of the ideal netlist with some of its ideal_* parameters changed."""
    return parameter_copy(IDEAL, folder, name, values)


def figures(done):
    """{name: [values]} from a bench's standard output, every line of which must be 'name = number'."""
    found = {}
    for line in done.stdout.splitlines():
        match_line = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match_line, f"unparsed line {line!r}"
        found.setdefault(match_line[1], []).append(float(match_line[2]))
    return found


def charge_shared(c0, load):
    """The fraction of a sample left after C0 shares it with load on each output."""
    return c0 / (c0 + load / 2)


@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    header_path = ideal_header(folder)
    netlists = {
        "base": IDEAL,
        "load": case_netlist(folder, "load", cload="0.9p"),
        "coupled": case_netlist(folder, "coupled", coupled=1),
        "read300": case_netlist(folder, "read300", coupled=1, rread=300),
        "read800": case_netlist(folder, "read800", coupled=1, rread=800),
        "handover": case_netlist(folder, "handover", c0b="5p", cp=f"{HANDOVER_CP * 1e15:g}f"),
    }
    jobs = [("base", "gain"), ("base", "rejection"), ("base", "match"), ("load", "gain"),
            ("coupled", "gain"), ("coupled", "rejection"), ("read300", "gain"), ("read800", "gain"),
            ("handover", "match")]

    def run(job):
        case, bench = job
        done = run_bench(bench, folder / case / bench, netlists[case], header_path)
        print(f"{bench} on the {case} case: exit {done.returncode}\n{done.stderr}{done.stdout}")
        assert done.returncode == 0, done.stderr
        return job, figures(done)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(run, jobs))


def test_gain_reads_gm_c0_and_current(ideal_runs):
    found = ideal_runs[("base", "gain")]
    print(found)
    assert found["gm_ms"] == [pytest.approx(GM * 1e3, rel=1e-3)]
    assert found["c0_pf"] == [pytest.approx(C0["a"] * 1e12, rel=1e-3), pytest.approx(C0["b"] * 1e12, rel=1e-3)]
    assert found["supply_current_ma"] == [pytest.approx(SUPPLY_MA, rel=1e-3)]


def test_gain_reads_the_bleeders_of_its_gm_run(ideal_runs):
    # Level-1 stand-ins at 0.4 V of overdrive: kp/2 * W/L * 0.4^2
    hand = 100e-6 / 2 * 16 * 0.4 ** 2 * 1e6
    found = ideal_runs[("base", "gain")]["bleeder_held_ua"]
    print(f"bleeders {found} uA, hand {hand:.4g} uA")
    assert found == [pytest.approx(hand, rel=1e-3)] * 2


def test_gain_error_with_the_bench_load(ideal_runs):
    found = ideal_runs[("base", "gain")]["gain_error_db"]
    hand = [20 * math.log10(charge_shared(C0[path], core.LOAD)) for path in PATHS]
    print(f"gain error {found} dB, hand {hand} dB")
    assert found == [pytest.approx(value, abs=0.02) for value in hand]


def test_gain_error_with_1pf_of_load(ideal_runs):
    # 0.9 pF in the netlist and the bench's 0.1 pF make 1 pF on each output
    found = ideal_runs[("load", "gain")]["gain_error_db"]
    hand = [20 * math.log10(charge_shared(C0[path], 1e-12)) for path in PATHS]
    print(f"gain error {found} dB, hand {hand} dB")
    assert hand[0] == pytest.approx(-0.83, abs=0.005)
    assert found == [pytest.approx(value, abs=0.02) for value in hand]


def test_gain_db_is_gm_over_c0_times_h(ideal_runs):
    found = ideal_runs[("base", "gain")]["gain_db"]
    peak = transfer.magnitude(Waveform(), core.CARRIER)
    hand = [20 * math.log10(GM / C0[path] * peak * charge_shared(C0[path], core.LOAD)) for path in PATHS]
    print(f"gain {found} dB, hand {hand} dB")
    assert found == [pytest.approx(value, abs=0.02) for value in hand]


@pytest.mark.parametrize("case", ["base", "coupled"])
def test_rejection_above_60_db(ideal_runs, case):
    found = ideal_runs[(case, "rejection")]
    print(found)
    assert sorted(found) == ["rejection_100mhz_db", "rejection_150mhz_db", "rejection_250mhz_db",
                             "rejection_300mhz_db"]
    for values in found.values():
        assert len(values) == 2
        assert min(values) > 60


def test_mismatch_with_the_bench_load(ideal_runs):
    found = ideal_runs[("base", "match")]["path_mismatch_pct"]
    hand = 100 * (C0["b"] + core.LOAD / 2) / (C0["a"] + core.LOAD / 2) - 100
    print(f"path mismatch {found} %, hand {hand:.4f} % with 100 fF per side, -10.0 % without")
    assert found == [pytest.approx(hand, abs=0.05)]


def test_mismatch_without_load_is_minus_ten(tmp_path):
    setup = core.Setup(ideal_header(tmp_path), IDEAL, tmp_path / "match")
    found = dict(match.measure(setup, match.plan(load=0.0)))
    print(found)
    assert found["path_mismatch_pct"] == pytest.approx(-10.0, abs=0.05)


def test_sample_at_the_chosen_phase_is_the_magnitude(ideal_runs):
    samples = ideal_runs[("base", "match")]
    gains = ideal_runs[("base", "gain")]["gain_db"]
    for path, gain_db in zip(PATHS, gains):
        magnitude_mv = 10 ** (gain_db / 20) * core.AMPLITUDE * 1e3
        sample_mv = samples[f"sample_{path}_mv"][0]
        print(f"path {path.upper()}: sample {sample_mv:.4f} mV, two-phase magnitude {magnitude_mv:.4f} mV")
        assert sample_mv == pytest.approx(magnitude_mv, rel=1e-3)


def test_equal_paths_match_with_50ff_on_the_lnta_outputs(ideal_runs):
    # Each measured window takes over the charge of a full-tone window of the other path on the output nodes
    found = ideal_runs[("handover", "match")]
    print(f"C0 5 pF in both paths, {HANDOVER_CP * 1e15:g} fF on op and on: {found}")
    assert found["path_mismatch_pct"] == [pytest.approx(0.0, abs=0.02)]


def test_hand_over_from_a_quiet_window_reads_as_mismatch(tmp_path):
    # Sample the windows that start with the tone instead: B follows a quiet window of A, A a window of B with the tone
    netlist = case_netlist(tmp_path, "handover", c0b="5p", cp=f"{HANDOVER_CP * 1e15:g}f")
    fair = match.plan()
    waveform = fair.waveform
    tone = fair.runs[0].tone
    samples = {label: spot for label, spot in fair.runs[0].samples.items() if label.startswith("offset")}
    samples |= {path: (path, waveform.first_window(path, tone.start)) for path in PATHS}
    assert waveform.window_start("b", samples["b"][1]) == pytest.approx(tone.start)
    assert waveform.window_start("a", samples["offset_a"][1]) + waveform.ti == pytest.approx(tone.start)
    assert waveform.window_start("a", samples["a"][1]) == pytest.approx(tone.start + waveform.path_delay)
    fault = core.Plan([core.Run("tone", tone, samples)], waveform, load=fair.load)

    # A starts from the charge of B's last phase on op and on, which opposes its own, so A reads low by Cp/(2 C0)
    found = dict(match.measure(core.Setup(ideal_header(tmp_path), netlist, tmp_path / "match"), fault))
    hand = 100 * HANDOVER_CP / (2 * 5e-12)
    print(f"tone at {tone.start * 1e9:g} ns, windows {samples}: {found}, hand magnitude {hand:.2f} %")
    assert 0.3 < -found["path_mismatch_pct"] < 0.7


@pytest.mark.parametrize("case", ["coupled", "read300", "read800"])
def test_gm_recovered_through_readout_and_coupling(ideal_runs, case):
    found = ideal_runs[(case, "gain")]["gm_ms"][0]
    hand = GM * COUPLING / (COUPLING + GATE) * 1e3
    print(f"{case}: Gm {found:.5f} mS, hand {hand:.5f} mS (the divider of the coupling and gate capacitors stays)")
    assert found == pytest.approx(hand, rel=1e-3)


def test_uncorrected_gm_would_read_low(tmp_path):
    netlist = case_netlist(tmp_path, "read800", coupled=1, rread=800)
    setup = core.Setup(ideal_header(tmp_path), netlist, tmp_path / "gain")
    bench_plan = gain.plan()
    values = core.simulate("gain", setup, bench_plan, core.block_capacitors(netlist)[0])
    corrected = core.transconductance(values, C0["a"])
    uncorrected = core.transconductance(values, 0.0)
    print(f"Gm {corrected * 1e3:.4f} mS with the current into C0 added, {uncorrected * 1e3:.4f} mS without")
    assert 20 * math.log10(corrected / uncorrected) > 0.5


PLANS = {
    "gain": lambda: gain.plan(),
    "rejection": lambda: rejection.plan(),
    "match": lambda: match.plan(),
    "response_working": lambda: response.plan(response.WAVEFORMS["working"]),
    "response_odd": lambda: response.plan(response.WAVEFORMS["odd"]),
}


@pytest.mark.parametrize("name", list(PLANS))
def test_timing_of_every_run(tmp_path, name):
    bench_plan = PLANS[name]()
    waveform = bench_plan.waveform
    setup = core.Setup(ideal_header(tmp_path), IDEAL, tmp_path)
    deck = core.write_deck(setup, core.PORTS, bench_plan, ["@c.xdut.ca[capacitance]"])

    # Each tone is a sine with no phase, so it starts at its zero crossing
    for line in ("vinp inp 0 dc {vdd/2} ac 0.5 sin({vdd/2} {tone_amp/2} {tone_freq} {tone_start})",
                 "vinn inn 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {-tone_amp/2} {tone_freq} {tone_start})"):
        assert line in deck.splitlines()

    # Every measured window starts a full cycle after its tone and follows a full reset
    last = 0.0
    for run in bench_plan.runs:
        for label, (path, index) in run.samples.items():
            start = waveform.window_start(path, index)
            assert waveform.follows_full_reset(path, index), (run.name, label)
            if run.tone and not label.startswith("offset"):
                assert start >= run.tone.start + waveform.period - 1e-15, (run.name, label)
            if run.tone and label.startswith("offset"):
                assert start + waveform.ti <= run.tone.start + 1e-15, (run.name, label)
            last = max(last, waveform.sample_time(path, index))
        if run.tone:
            assert run.tone.start >= 0

    # The quadrature run is the in-phase run delayed by a quarter period
    tones = {run.name: run.tone for run in bench_plan.runs if run.tone}
    for run_name, tone in tones.items():
        if run_name.endswith("_i"):
            quadrature = tones[run_name[:-2] + "_q"]
            assert quadrature.frequency == tone.frequency
            assert quadrature.start - tone.start == pytest.approx(1 / (4 * tone.frequency), rel=1e-12)

    # Every transient ends at least 5 ns after its last sample
    stops = [float(word) for word in re.findall(r"(?m)^tran \S+ (\S+) 0 \S+$", deck)]
    assert stops == [pytest.approx(bench_plan.stop)] * len(bench_plan.runs)
    assert bench_plan.stop >= last + 5e-9 - 1e-15
    for run in bench_plan.runs:
        if run.current:
            begin, end = run.current
            assert end - begin == pytest.approx(waveform.period)
            assert 0 <= begin and end <= bench_plan.stop
    print(f"{name}: {len(bench_plan.runs)} runs, last sample {last * 1e9:.2f} ns, stop {bench_plan.stop * 1e9:.2f} ns")


def test_match_tone_needs_a_whole_number_of_periods():
    with pytest.raises(WaveformError, match="cannot start at the phase of the largest sample"):
        match.plan(Waveform.integrating(5e-9, 19e-9))


def test_gain_error_sense_and_scale():
    waveform = Waveform()
    ideal = GM / C0["a"] * transfer.magnitude(waveform, core.CARRIER)
    assert core.gain_error_db(ideal, GM, C0["a"], waveform) == pytest.approx(0, abs=1e-12)
    assert core.gain_error_db(ideal / 2, GM, C0["a"], waveform) == pytest.approx(-6.0206, abs=1e-4)
    assert core.gain_error_db(ideal, GM, C0["a"] / 2, waveform) == pytest.approx(-6.0206, abs=1e-4)


def test_figures_keep_their_order():
    assert core.mismatch_pct(9.0, 10.0) == pytest.approx(-10.0)
    assert core.mismatch_pct(10.0, 9.0) == pytest.approx(100 / 9)
    assert core.rejection_db(10.0, 0.01) == pytest.approx(60.0)
    assert core.rejection_db(0.01, 10.0) == pytest.approx(-60.0)
    assert core.two_phase_magnitude(3.0, 4.0, 0.5) == pytest.approx(10.0)
    assert core.two_phase_magnitude(-4.0, 3.0, 0.5) == pytest.approx(10.0)


def test_transconductance_adds_the_current_into_c0():
    omega = 2 * math.pi * core.GM_FREQUENCY
    plate = complex(0.1, -0.03)
    leak = 1j * omega * C0["a"] * plate
    values = {"gm_vid_re": 1.0, "gm_vid_im": 0.0, "gm_gate_re": 0.9, "gm_gate_im": 0.05,
              "ref_vid_re": 1.0, "ref_vid_im": 0.0, "ref_gate_re": 0.9, "ref_gate_im": 0.0}
    for name, value in (("gm_ip", GM - leak), ("gm_in", -GM + leak), ("gm_plate", plate)):
        values[f"{name}_re"], values[f"{name}_im"] = value.real, value.imag
    high_pass = abs(complex(0.9, 0.05) / 0.9)
    assert core.transconductance(values, C0["a"]) == pytest.approx(GM / high_pass, rel=1e-12)
    assert core.transconductance(values, C0["a"]) != pytest.approx(core.transconductance(values, 0.0), rel=1e-3)


def test_capacitors_found_through_the_hierarchy():
    found = {path: core.capacitors(MIM_UNITS, path) for path in PATHS}
    print(found)
    assert found["a"] == ["@c.xdut.xarray.xhalf1.xu1.c1[capacitance]", "@c.xdut.xarray.xhalf1.xu2.c1[capacitance]",
                          "@c.xdut.xarray.xhalf2.xu1.c1[capacitance]", "@c.xdut.xarray.xhalf2.xu2.c1[capacitance]"]
    assert found["b"] == ["@c.xdut.xarray.xb1.c1[capacitance]", "@c.xdut.xarray.xb2.c1[capacitance]",
                          "@c.xdut.xarray.xb3.c1[capacitance]"]
    assert core.capacitors(IDEAL, "a") == ["@c.xdut.ca[capacitance]"]


def test_c0_of_mim_units_as_ngspice_evaluates_them(tmp_path):
    names = core.capacitors(MIM_UNITS, "a")
    deck = "\n".join(["* C0 of MIM units at tt", *model_cards("tt"), f'.include "{MIM_UNITS}"',
                      f"xdut {' '.join(core.PORTS)} {core.BLOCK}", "vvdd vdd 0 1.8", ".control", "op",
                      *core.capacitor_prints(names), "quit", ".endc", ".end"]) + "\n"
    values = read_values(run_ngspice(tmp_path, deck, "C0 reading", "c0"),
                         {f"c0_{index}": "C0" for index in range(len(names))}, "C0 reading")
    total = sum(values.values())

    # Area term of the kit's model at tt: 2 fF/um2 over (w + 0.15 um) by (l + 0.15 um)
    hand = len(names) * 2e-15 * (16 + 0.15) ** 2
    print(f"C0 of path A: {total * 1e12:.5f} pF from ngspice, {hand * 1e12:.5f} pF by the area term")
    assert total == pytest.approx(hand, rel=1e-3)


def test_capacitor_with_a_multiplier_is_refused(tmp_path):
    netlist = tmp_path / "scaled.spice"
    netlist.write_text(MIM_UNITS.read_text().replace("xb2 b2 b1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16",
                                                     "xb2 b2 b1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=2"))
    with pytest.raises(SpiceError, match="xarray.xb2 has m=2"):
        core.capacitors(netlist, "b")


def bench_fails(tmp_path, message, bench="gain", netlist=IDEAL, **changes):
    done = run_bench(bench, tmp_path / "run", netlist, ideal_header(tmp_path), **changes)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr)


@pytest.mark.parametrize("bench", ["gain", "rejection", "match"])
def test_missing_header_fails(tmp_path, bench):
    bench_fails(tmp_path, "SIGNOFF_HEADER is not set", bench, SIGNOFF_HEADER=None)
    bench_fails(tmp_path, "SIGNOFF_HEADER names .*nothere.spice, which is not a file", bench,
                SIGNOFF_HEADER=tmp_path / "nothere.spice")


@pytest.mark.parametrize("bench", ["gain", "rejection", "match"])
def test_missing_netlist_fails(tmp_path, bench):
    bench_fails(tmp_path, "SIGNOFF_NETLIST names .*nothere.spice, which is not a file", bench,
                SIGNOFF_NETLIST=tmp_path / "nothere.spice")
    bench_fails(tmp_path, "SIGNOFF_DIR is not set", bench, SIGNOFF_DIR=None)


@pytest.mark.parametrize("old, new, message", [
    ("phb_n rsta rstb rda rdb outp outn\n", "phb_n rsta rstb rda rd_b outp outn\n", "lacks 'rdb' and has extra 'rd_b'"),
    ("phb_n rsta rstb rda rdb outp outn\n", "phb_n rsta rstb rda rdb outp\n", "lacks 'outn'"),
    (".subckt cs_filter ", ".subckt cs_filter_v2 ",
     r"has no \.subckt cs_filter \(subcircuits found: ideal_switch, ideal_commutator, ideal_nfet, ideal_bleeder, "
     r"ideal_lnta, cs_filter_v2\)"),
])
def test_netlist_without_the_ports_fails(tmp_path, old, new, message):
    netlist = tmp_path / "changed.spice"
    text = IDEAL.read_text()
    assert old in text
    netlist.write_text(text.replace(old, new))
    bench_fails(tmp_path, message, netlist=netlist)


def test_ngspice_error_fails(tmp_path):
    netlist = tmp_path / "broken.spice"
    netlist.write_text(IDEAL.read_text().replace("ca pa1 pa2 {ideal_c0a}", "ca pa1 pa2 {ideal_c0a}\nxbroken pa1 pa2 nosuchcell"))
    bench_fails(tmp_path, "ngspice failed", "rejection", netlist=netlist)


def test_netlist_without_c0_fails(tmp_path):
    netlist = tmp_path / "no_c0.spice"
    netlist.write_text(IDEAL.read_text().replace("cb pb1 pb2 {ideal_c0b}", ""))
    bench_fails(tmp_path, "no capacitor of path B lies between pb1 and pb2", netlist=netlist)


def test_sample_that_cannot_be_found_fails(tmp_path, monkeypatch, capsys):
    # End every transient 1 ns before its last sample instant
    monkeypatch.setattr(core, "TAIL", -1e-9)
    monkeypatch.setenv("SIGNOFF_HEADER", str(ideal_header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(IDEAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert core.main("match", match.measure) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert re.search(r"error: match: .*meas tran tone_a find vout at=\S+ failed!", captured.err)


def test_rejection_names_each_offset_and_path():
    # Tone k of path A has 1/(10 k) of the carrier's magnitude, path B 1/(100 k)
    values = {"offset_a": 0.01, "offset_b": -0.02}
    for number_of_tone in range(1 + len(rejection.OFFSETS)):
        for path, scale in (("a", 10), ("b", 100)):
            size = 1.0 if number_of_tone == 0 else 1 / (scale * number_of_tone)
            values[f"tone{number_of_tone}_i_{path}"] = values[f"offset_{path}"] + 0.6 * size
            values[f"tone{number_of_tone}_q_{path}"] = values[f"offset_{path}"] - 0.8 * size
    found = rejection.figures(values, rejection.plan())
    print(found)
    expected = []
    for frequency in sorted(rejection.OFFSETS):
        number_of_tone = rejection.OFFSETS.index(frequency) + 1
        expected += [(f"rejection_{frequency / 1e6:.0f}mhz_db", 20 * math.log10(10 * number_of_tone)),
                     (f"rejection_{frequency / 1e6:.0f}mhz_db", 20 * math.log10(100 * number_of_tone))]
    assert [name for name, _ in found] == [name for name, _ in expected]
    assert [value for _, value in found] == pytest.approx([value for _, value in expected])


def test_gain_figures_keep_each_path_and_sign():
    values = {"c0_0": 5e-12, "c0_1": 4.5e-12, "offset_a": 0.001, "offset_b": -0.001, "tone0_i_current": -1.5e-3,
              "tone0_i_a": 0.001 + 0.03, "tone0_q_a": 0.001 - 0.04, "tone0_i_b": -0.001 + 0.06, "tone0_q_b": -0.001,
              "gm_bleed_0": 1.0e-4, "gm_bleed_1": 1.1e-4, "offset_bleed_0_low": 0.99e-4, "offset_bleed_0_high": 1.0e-4,
              "offset_bleed_1_low": 1.1e-4, "offset_bleed_1_high": 1.11e-4}
    for name, value in (("gm_vid", 1), ("gm_ip", GM), ("gm_in", -GM), ("gm_plate", 0), ("gm_gate", 1),
                        ("ref_vid", 1), ("ref_gate", 1)):
        values[f"{name}_re"], values[f"{name}_im"] = complex(value).real, complex(value).imag
    found = gain.figures(values, gain.plan(), ["a", "b"])
    print(found)
    peak = transfer.magnitude(Waveform(), core.CARRIER)
    assert dict(found)["gm_ms"] == pytest.approx(2.0)
    assert [value for name, value in found if name == "c0_pf"] == pytest.approx([5.0, 4.5])
    assert [value for name, value in found if name == "gain_db"] == pytest.approx(
        [20 * math.log10(5.0), 20 * math.log10(6.0)])
    assert [value for name, value in found if name == "gain_error_db"] == pytest.approx(
        [20 * math.log10(5.0 / (GM / 5e-12 * peak)), 20 * math.log10(6.0 / (GM / 4.5e-12 * peak))])
    assert dict(found)["supply_current_ma"] == pytest.approx(1.5)
    assert [value for name, value in found if name == "bleeder_held_ua"] == pytest.approx([100.0, 110.0])
