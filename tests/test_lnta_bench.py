"""LNTA bench tests on the ideal netlist"""

import cmath
import math
import os
import re
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
import netlists
from netlists import parameter_copy
from scipy.optimize import brentq

from salve.benches import core, lnta
from salve.spice import SpiceError, model_cards, read_values, run_ngspice
from salve.waveform import Waveform

ROOT = Path(__file__).resolve().parent.parent
IDEAL = ROOT / "tests" / "cases" / "ideal_lnta.spice"
VDD = 1.8
TC = Waveform().tc

# Hand value of C0 from the kit's area term: ten 15.7 um units at 2 fF/um2 with 0.15 um added to each side
C0 = 10 * 2e-15 * (15.7 + 0.15) ** 2

NAMES = ["gm_ms", "gm_balance_pct", "gm_flatness_db", "gout_us", "cout_ff", "gout600_us", "c0_pf", "leak_ns",
         "block_gain", "vcm_v", "current_ma", "cm_error_mv", "cm_inject_mv", "cmfb_margin_deg", "cmfb_unity_mhz",
         "cmfb_slow_margin_deg", "cmfb_slow_unity_mhz", "cmfb_split", "startup_us", "bleeder_held_ua"]
COMMON_MODE = ["cm_error_mv", "cmfb_margin_deg", "cmfb_unity_mhz", "cmfb_slow_margin_deg", "cmfb_slow_unity_mhz",
               "cmfb_split"]
COUNTS = {"cm_inject_mv": 2, "bleeder_held_ua": 6}
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}

CASES = {
    "base": {},
    "swapped": {"swap": 1},
    "cm20": {"gcm": "20u"},
    "negative": {"ra": "-300k", "rb": "-200k", "rdiff": "1e15"},
    "state_plus": {"gstate": "5u"},
    "state_minus": {"gstate": "-5u"},
    "pole": {"gmpole": "400meg"},
    "margin": {"gcm": "0.2", "gsink": "0.2"},
    "offset_minus": {"cmoffset": "-20m"},
    "high_gain": {"gdrive": "100m", "fcmfb": "10k"},
    "inject": {"gcm": "0.1m", "gsink": "1.9u", "rslow": "0.9meg", "cmoffset": "0", "ra": "1e12", "rb": "1e12"},
    "balance_up": {"gm": "2m", "gmn": "1.9m"},
    "balance_down": {"gm": "1.9m", "gmn": "2m"},
}


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text.lower())
    assert match, f"cannot read {text!r}"
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def parameters(changes=None):
    """The ideal_* values of the netlist's .param card, with some changed."""
    text = re.sub(r"\n\+", " ", IDEAL.read_text())
    card = next(line for line in text.splitlines() if line.startswith(".param"))
    found = {key: spice_value(value) for key, value in re.findall(r"ideal_(\w+)=(\S+)", card)}
    for key, value in (changes or {}).items():
        found[key] = spice_value(str(value))
    return found


def case_netlist(folder, name, changes):
    return parameter_copy(IDEAL, folder, name, changes)


def header(folder):
    """tt models for the MIM units of the C0 array, and the ideal corner."""
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(["* kit models at tt, 27 C, 1.8 V", *model_cards("tt"), ".option seed=1", ".temp 27",
                               f".param vdd={VDD:g}"]) + "\n")
    return path


def run_bench(folder, netlist, header_path, **changes):
    return netlists.run_bench("lnta", folder, netlist, header_path, **changes)


def printed(done):
    """{name: value, or list of values where a name is printed more than once} from the bench's standard output,
    every line of which must be 'name = number'."""
    found = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed line {line!r}"
        found.setdefault(match[1], []).append(float(match[2]))
    for name, values in found.items():
        assert len(values) == COUNTS.get(name, 1), f"{name} printed {len(values)} times"
    return {name: values if len(values) > 1 else values[0] for name, values in found.items()}


# Hand values of the ideal netlist

def sides(values):
    """((R, C) of outp, (R, C) of outn)."""
    side_a, side_b = (values["ra"], values["ca"]), (values["rb"], values["cb"])
    return (side_b, side_a) if values["swap"] else (side_a, side_b)


def hand_gm(values, frequency=core.GM_FREQUENCY):
    """Half the gm of a side, times the divider and the pole of the drive."""
    divider = values["cc"] / (values["cc"] + values["cgate"])
    return values["gm"] / 2 * divider / abs(1 + 1j * frequency / values["gmpole"])


def hand_admittance(values):
    """(largest G, largest C) of the two sides over the three DC states, differential mode only."""
    between = 2 / values["rdiff"] + 2 * abs(values["gstate"])
    conductance = max(1 / resistance + between for resistance, _ in sides(values))
    capacitance = max(capacitance for _, capacitance in sides(values))
    return conductance, capacitance


def hand_leak(values, c0):
    conductance, capacitance = hand_admittance(values)
    return c0 / ((capacitance + lnta.SWITCH_LOAD) / (TC / 2) + max(conductance, 0) / 2)


def feedback_gain(values):
    return values["gsense"] * values["rsense"] * values["gdrive"] * values["rcmfb"]


def slow_gain(values):
    """DC gain from cmfb to cms, also the current of the slow sinks over that of the fast ones."""
    return values["gslow"] * values["rslow"]


def sink_gain(values):
    """DC current drawn from each output per volt of common mode: gsink A (1 + gslow rslow), fast and slow sinks."""
    return values["gsink"] * feedback_gain(values) * (1 + slow_gain(values))


def free_outputs(values, inject=0.0, reset=True):
    """DC of outp and outn with the outputs free on the reset path, from the two node equations,
    with inject into each output and the differential offset current into outp and out of outn."""
    loop = sink_gain(values)
    common = (values["gcm"] + loop) / 2
    (resistance_p, _), (resistance_n, _) = sides(values)
    between = 1 / values["rdiff"] + (1 / lnta.RESET_PATH if reset else 0)
    matrix = np.array([[1 / resistance_p + between + common, common - between],
                       [common - between, 1 / resistance_n + between + common]])
    source = (values["gcm"] + loop) * values["vcm"] + loop * values["cmoffset"] + inject
    return np.linalg.solve(matrix, [source + values["idiff"], source - values["idiff"]])


def hand_cm_error(values, inject=0.0):
    """DC of (v(outp) + v(outn))/2 - vcm with the outputs free."""
    outp, outn = free_outputs(values, inject)
    return (outp + outn) / 2 - values["vcm"]


def side_conductance(values):
    """Common-mode conductance of a side, the mean of the two."""
    (resistance_p, _), (resistance_n, _) = sides(values)
    return values["gcm"] + (1 / resistance_p + 1 / resistance_n) / 2


def hand_ratios(values, capacitance):
    """(fast T, slow T) as functions of frequency, each with the other loop closed.

    A is the sense and drive gain with its two poles, Y the mean admittance of a side and S the slow path
    gslow rslow with its pole at fslow. A common-mode volt on the outputs draws A gsink (1 + S) from each side,
    so Tfast = A gsink / (Y + A gsink S) and Tslow = A gsink S / (Y + A gsink).
    """
    def parts(frequency):
        poles = (1 + 1j * frequency / values["fsense"]) * (1 + 1j * frequency / values["fcmfb"])
        drive = feedback_gain(values) / poles
        side = side_conductance(values) + 2j * math.pi * frequency * capacitance
        slow = slow_gain(values) / (1 + 1j * frequency / values["fslow"])
        return drive * values["gsink"], side, slow

    def fast(frequency):
        sink, side, slow = parts(frequency)
        return sink / (side + sink * slow)

    def slow(frequency):
        sink, side, slow = parts(frequency)
        return sink * slow / (side + sink)

    return fast, slow


def unity_crossing(ratio, low, high):
    """(margin, frequency) where |T| falls through 1 between low and high."""
    unity = brentq(lambda f: math.log(abs(ratio(f))), low, high)
    return 180 + math.degrees(cmath.phase(ratio(unity))), unity


def hand_loops(values):
    """{loop: {load: (margin, unity-gain frequency)}} of the two loops with each output load.

    The fast loop falls through 1 above fcmfb and the slow one between fslow and fcmfb.
    """
    (_, capacitance_p), (_, capacitance_n) = sides(values)
    side = (capacitance_p + capacitance_n) / 2 + lnta.SWITCH_LOAD
    loads = {"c0": side + (lnta.WIRING_TOP + lnta.WIRING_BOTTOM) / 2, "cp": side}
    found = {"fast": {}, "slow": {}}
    for load, capacitance in loads.items():
        fast, slow = hand_ratios(values, capacitance)
        found["fast"][load] = unity_crossing(fast, values["fcmfb"], 1e13)
        found["slow"][load] = unity_crossing(slow, values["fslow"], values["fcmfb"])
    return found


def hand_margin(values, loop="fast"):
    """(margin, unity-gain frequency) of the load with the least margin."""
    return min(hand_loops(values)[loop].values())


def hand_split(values):
    """The least over the loads of the fast unity-gain frequency over the slow one."""
    found = hand_loops(values)
    return min(found["fast"][load][1] / found["slow"][load][1] for load in found["fast"])


def hand_startup(values):
    """Last time outside 1% of the final supply current: the RC of the start-up current after the 1 us ramp."""
    tau = values["tstart"]
    final = VDD / values["rsupply"] + values["gstart"] * VDD
    lag = values["gstart"] * VDD * tau / lnta.RAMP * (math.exp(lnta.RAMP / tau) - 1)
    return tau * math.log(lag / (lnta.SETTLE_BAND * final)) - lnta.RAMP


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lnta")
    header_path = header(folder)

    def run(name):
        netlist = case_netlist(folder, name, CASES[name])
        done = run_bench(folder / name, netlist, header_path)
        print(f"lnta on the {name} case: exit {done.returncode}\n{done.stderr}{done.stdout}")
        assert done.returncode == 0, done.stderr
        return name, printed(done)

    with ThreadPoolExecutor(max_workers=3) as pool:
        return dict(pool.map(run, CASES))


def show(name, found, hand, unit):
    print(f"{name}: {found:.6g} {unit}, hand {hand:.6g} {unit}")


def test_every_figure_printed_in_order(runs):
    for case, found in runs.items():
        assert list(found) == NAMES, case


# The 20 uS common-mode conductance of the plan's case, and 40 uS in the others, because with
# 20 uS and 100 kOhm between the outputs a one-sided reading happens to equal the differential one
@pytest.mark.parametrize("case", ["base", "swapped", "cm20"])
def test_base_figures(runs, case):
    found = runs[case]
    values = parameters(CASES[case])
    conductance, capacitance = hand_admittance(values)
    hands = {"gm_ms": hand_gm(values) * 1e3, "gout_us": conductance * 1e6, "cout_ff": capacitance * 1e15,
             "gout600_us": conductance * 1e6, "c0_pf": C0 * 1e12, "leak_ns": hand_leak(values, C0) * 1e9,
             "block_gain": hand_gm(values) / C0 * 2 / math.pi * Waveform().ti,
             "vcm_v": values["vcm"], "current_ma": (VDD / values["rsupply"] + values["gstart"] * VDD) * 1e3,
             "cm_error_mv": hand_cm_error(values) * 1e3, "startup_us": hand_startup(values) * 1e6}
    for name, hand in hands.items():
        show(name, found[name], hand, case)
        assert found[name] == pytest.approx(hand, rel=0.01), name
    for found_inject, inject in zip(found["cm_inject_mv"], (lnta.INJECT, -lnta.INJECT)):
        hand = hand_cm_error(values, inject) * 1e3
        show("cm_inject_mv", found_inject, hand, case)
        assert found_inject == pytest.approx(hand, rel=0.01)
    assert found["gm_balance_pct"] == pytest.approx(0, abs=1e-6)
    assert hands["gout_us"] == pytest.approx(25.0)
    assert hands["cout_ff"] == pytest.approx(20.0)
    print(f"gm_flatness_db: {found['gm_flatness_db']:.3g} dB, hand 0 dB")
    assert found["gm_flatness_db"] == pytest.approx(0, abs=0.01)


def test_c0_is_the_sum_of_the_group_a_units(runs):
    found = runs["base"]["c0_pf"]
    show("c0_pf", found, C0 * 1e12, "pF")
    assert found == pytest.approx(C0 * 1e12, rel=1e-3)


def test_leak_uses_the_printed_c0(runs):
    found = runs["base"]
    hand = hand_leak(parameters(), found["c0_pf"] * 1e-12) * 1e9
    show("leak_ns", found["leak_ns"], hand, "ns")
    assert found["leak_ns"] == pytest.approx(hand, rel=1e-4)


def test_readings_that_the_hand_values_refuse():
    # Each wrong reading of the base case lies more than 1% from the differential-mode value
    values = parameters()
    conductance, capacitance = hand_admittance(values)
    omega = 2 * math.pi * core.CARRIER
    between = 1 / values["rdiff"]
    wrong = {
        "half of each current": conductance / 2,
        "twice each current": conductance * 2,
        "one side driven, the other held": max(1 / resistance + between + values["gcm"] / 2
                                               for resistance, _ in sides(values)),
        "the common-mode conductance added": conductance + values["gcm"],
        "the series value 1/Re(1/Y)": 1 / (1 / complex(conductance, omega * capacitance)).real,
        "the smaller side": min(1 / resistance + 2 * between for resistance, _ in sides(values)),
    }
    for name, value in wrong.items():
        print(f"{name}: {value * 1e6:.3f} uS against {conductance * 1e6:.3f} uS")
        assert abs(value / conductance - 1) > 0.01, name


@pytest.mark.parametrize("case", ["state_plus", "state_minus"])
def test_worst_dc_state(runs, case):
    found = runs[case]
    conductance, capacitance = hand_admittance(parameters(CASES[case]))
    for name, hand in (("gout_us", conductance * 1e6), ("gout600_us", conductance * 1e6),
                       ("cout_ff", capacitance * 1e15)):
        show(name, found[name], hand, case)
        assert found[name] == pytest.approx(hand, rel=0.01)
    assert conductance == pytest.approx(35e-6)


def test_negative_conductance_counts_as_zero_in_the_leak(runs):
    found = runs["negative"]
    values = parameters(CASES["negative"])
    conductance, capacitance = hand_admittance(values)
    show("gout_us", found["gout_us"], conductance * 1e6, "uS")
    assert conductance < 0
    assert found["gout_us"] == pytest.approx(conductance * 1e6, rel=0.01)
    hand = found["c0_pf"] * 1e-12 / ((capacitance + lnta.SWITCH_LOAD) / (TC / 2)) * 1e9
    show("leak_ns", found["leak_ns"], hand, "ns")
    assert found["leak_ns"] == pytest.approx(hand, rel=1e-4)


def test_flatness_of_a_pole_at_400_mhz(runs):
    found = runs["pole"]
    values = parameters(CASES["pole"])
    hand = 20 * math.log10(hand_gm(values, core.CARRIER) / hand_gm(values))
    show("gm_flatness_db", found["gm_flatness_db"], hand, "dB")
    assert hand == pytest.approx(-0.966, abs=0.001)
    assert found["gm_flatness_db"] == pytest.approx(hand, abs=0.01)
    show("gm_ms", found["gm_ms"], hand_gm(values) * 1e3, "mS")
    assert found["gm_ms"] == pytest.approx(hand_gm(values) * 1e3, rel=0.01)


# Figure names of each loop's margin and unity-gain frequency
LOOP_FIGURES = {"fast": ("cmfb_margin_deg", "cmfb_unity_mhz"), "slow": ("cmfb_slow_margin_deg", "cmfb_slow_unity_mhz")}


@pytest.mark.parametrize("loop", LOOP_FIGURES)
@pytest.mark.parametrize("case", ["base", "margin"])
def test_cmfb_margin(runs, case, loop):
    found = runs[case]
    margin_name, unity_name = LOOP_FIGURES[loop]
    margin, unity = hand_margin(parameters(CASES[case]), loop)
    show(margin_name, found[margin_name], margin, "degrees")
    show(unity_name, found[unity_name], unity / 1e6, "MHz")
    assert found[margin_name] == pytest.approx(margin, abs=1.0)
    assert found[unity_name] == pytest.approx(unity / 1e6, rel=0.01)


@pytest.mark.parametrize("case", ["base", "margin"])
def test_cmfb_split(runs, case):
    found = runs[case]["cmfb_split"]
    hand = hand_split(parameters(CASES[case]))
    show("cmfb_split", found, hand, case)
    assert found == pytest.approx(hand, rel=0.01)
    assert hand > 100


def test_slow_margin_by_hand():
    # Far below the fast crossing the slow loop is one pole at fslow with a DC gain of K = gslow rslow Tf/(1 + Tf),
    # Tf = A gsink / G being the fast loop's DC gain: unity at fslow sqrt(K^2 - 1), and a margin of
    # 180 - atan(sqrt(K^2 - 1)) less the lag of the closed fast loop and of the sense pole
    values = parameters()
    fast = values["gsink"] * feedback_gain(values) / side_conductance(values)
    gain = slow_gain(values) * fast / (1 + fast)
    margin, unity = hand_margin(values, "slow")
    print(f"K {gain:.4f}; hand margin {margin:.3f} degrees at {unity / 1e3:.3f} kHz")
    assert gain == pytest.approx(9.188, abs=0.001)
    assert unity == pytest.approx(values["fslow"] * math.sqrt(gain ** 2 - 1), rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(math.sqrt(gain ** 2 - 1))), abs=0.5)


def test_two_pole_margin_by_hand():
    # The margin case: T0 of 100 with poles at 1 MHz and 100 MHz, the output pole far above and the slow path
    # far below
    margin, unity = hand_margin(parameters(CASES["margin"]))
    print(f"hand margin {margin:.3f} degrees at {unity / 1e6:.3f} MHz")
    assert margin == pytest.approx(52.5, abs=0.1)


def test_margin_case_keeps_the_common_mode_out_of_gout(runs):
    # A common-mode conductance of 0.2 S leaves the differential reading at 25 uS
    found = runs["margin"]
    show("gout_us", found["gout_us"], 25.0, "uS")
    assert found["gout_us"] == pytest.approx(25.0, rel=0.01)


@pytest.mark.parametrize("case", ["base", "offset_minus"])
def test_cm_error_keeps_its_sign(runs, case):
    found = runs[case]["cm_error_mv"]
    hand = hand_cm_error(parameters(CASES[case])) * 1e3
    show("cm_error_mv", found, hand, "mV")
    assert found == pytest.approx(hand, rel=0.01)
    assert math.copysign(1, found) == math.copysign(1, parameters(CASES[case])["cmoffset"])


def test_gm_does_not_depend_on_the_source_level(tmp_path):
    setup = core.Setup(header(tmp_path), IDEAL, tmp_path / "source")
    found = {level: lnta.gm_at_source(setup, level) for level in (0.0, VDD / 2, VDD)}
    print({level: value * 1e3 for level, value in found.items()})
    for value in found.values():
        assert value == pytest.approx(hand_gm(parameters()), rel=0.01)
        assert value == pytest.approx(found[VDD / 2], rel=1e-6)



def test_lnta_gain_at_every_source_level(tmp_path):
    netlist = ROOT / "build" / "spice" / "lnta.spice"
    assert netlist.is_file(), f"{netlist} is missing; make test builds it with make views"
    setup = core.Setup(header(tmp_path), netlist, tmp_path / "schematic")
    found = {level: lnta.gm_at_source(setup, level) for level in (0.0, VDD / 2, VDD)}
    print({level: f"{value * 1e3:.5f} mS" for level, value in found.items()})
    for value in found.values():
        assert abs(20 * math.log10(value / found[VDD / 2])) < 0.1


@pytest.mark.parametrize("case, hand", [("balance_up", 100 * (2 / 1.9 - 1)), ("balance_down", 100 * (1.9 / 2 - 1))])
def test_gm_balance_of_unequal_sides(runs, case, hand):
    found = runs[case]["gm_balance_pct"]
    show("gm_balance_pct", found, hand, "%")
    assert found == pytest.approx(hand, abs=0.01)
    assert round(hand, 2) == {"balance_up": 5.26, "balance_down": -5.0}[case]


def test_high_gain_loop_keeps_gm_in_the_held_run(runs):
    # Holding both outputs at vcm would leave the loop its offset times its gain on cmfb, far past vrail
    values = parameters(CASES["high_gain"])
    railed = values["cmoffset"] * feedback_gain(values)
    print(f"cmfb with both outputs held: {railed:.4g} V against vrail {values['vrail']:g} V, "
          f"which would scale Gm by {1 / (1 + (railed / values['vrail']) ** 4):.3g}")
    assert abs(railed) > 10 * values["vrail"]
    found = runs["high_gain"]["gm_ms"]
    show("gm_ms", found, hand_gm(values) * 1e3, "mS")
    assert found == pytest.approx(hand_gm(values) * 1e3, rel=0.01)


def test_injection_into_a_common_mode_conductance_of_2_ms(runs):
    values = parameters(CASES["inject"])
    conductance = values["gcm"] + sink_gain(values)
    assert conductance == pytest.approx(2e-3)
    for found, sign in zip(runs["inject"]["cm_inject_mv"], (1, -1)):
        show("cm_inject_mv", found, sign * 25.0, "mV")
        assert found == pytest.approx(sign * 25.0, rel=0.01)


def test_free_outputs_hold_a_differential_offset_current(tmp_path):
    # 10 uA into outp and out of outn is 20 uA of I(outp) - I(outn); no CMFB offset, to see the outputs alone
    changes = {"idiff": "10u", "cmoffset": "0"}
    values = parameters(changes)
    setup = core.Setup(header(tmp_path), case_netlist(tmp_path, "offset", changes), tmp_path / "run")
    deck = lnta.free_deck(setup, lnta.PORTS, lnta.read_array())
    window = f"from={lnta.CM_WINDOW[0]:g} to={lnta.CM_WINDOW[1]:g}"
    extra = [f"meas tran {name}_{end} {end} v({name}) {window}" for name in ("outp", "outn") for end in ("max", "min")]
    extra += ["meas tran vcm_level avg v(vcm) " + window]
    text = run_ngspice(setup.folder, deck.replace("quit\n", "\n".join(extra) + "\nquit\n", 1), "offset case")
    found = read_values(text, {f"{name}_{end}": name for name in ("outp", "outn") for end in ("max", "min")}
                        | {"vcm_level": "vcm"}, "offset case")
    worst = max(abs(found[name] - found["vcm_level"]) for name in found if name != "vcm_level")
    hand = max(abs(level - values["vcm"]) for level in free_outputs(values))
    apart = max(abs(level - values["vcm"]) for level in free_outputs(values, reset=False))
    print(f"worst output {worst * 1e3:.2f} mV from vcm, hand {hand * 1e3:.2f} mV; {apart * 1e3:.0f} mV by hand "
          f"without the reset path")
    assert worst < 0.05
    assert worst == pytest.approx(hand, abs=2e-3)


def test_held_bleeders_outside_the_free_range_fail(tmp_path):
    # The squared output difference moves the stand-ins' gate by 0.1 V at the held offsets of +-50 mV
    bench_fails(tmp_path, r"held outputs at an offset of 50 mV: bleeder xbleed.xm_out1 carries .* outside the .* "
                          r"of the free run", netlist=case_netlist(tmp_path, "state", {"kstate": "40"}))


@pytest.mark.parametrize("current, passes", [(1.0095, True), (1.0105, False), (0.9105, True), (0.9095, False)])
def test_bleeder_band_edges(current, passes):
    # Free range 0.92 to 1.0 with a band of 1% of 1.0; both sides of each edge, on both bleeders in turn
    ranges = {0: (0.92, 1.0), 1: (0.92, 1.0)}
    for index in (0, 1):
        held = {("state a", 0): 0.95, ("state a", 1): 0.95, ("state b", 0): 0.95, ("state b", 1): 0.95}
        held[("state b", index)] = current
        if passes:
            core.check_bleeders(held, ranges)
        else:
            with pytest.raises(SpiceError, match=f"state b: bleeder {re.escape(core.BLEEDERS[index])} carries"):
                core.check_bleeders(held, ranges)


def test_bleeder_ranges_are_kept_apart():
    # Each bleeder is held to its own range: the two ranges do not overlap, and each bleeder sits in the other's
    ranges = {0: (0.90, 0.91), 1: (1.00, 1.01)}
    core.check_bleeders({("held", 0): 0.905, ("held", 1): 1.005}, ranges)
    for held in ({("held", 0): 1.005, ("held", 1): 1.005}, {("held", 0): 0.905, ("held", 1): 0.905}):
        with pytest.raises(SpiceError, match="outside the"):
            core.check_bleeders(held, ranges)


def test_lnta_cm_prints_the_common_mode_figures(tmp_path, runs):
    done = netlists.run_bench("lnta_cm", tmp_path / "cm", IDEAL, header(tmp_path))
    print(done.stderr + done.stdout)
    assert done.returncode == 0, done.stderr
    found = printed(done)
    assert list(found) == COMMON_MODE
    for name, value in found.items():
        assert value == pytest.approx(runs["base"][name], rel=1e-6), name


def test_garbled_figure_fails():
    labels = lnta.free_labels(("", "", ["unit"]))
    text = "\n".join(f"{name} = 1.0" for name in labels)
    with pytest.raises(SpiceError, match="cm_high = '1.0.3' is not a number"):
        read_values(text.replace("cm_high = 1.0", "cm_high = 1.0.3"), labels, "outputs free")
    with pytest.raises(SpiceError, match="printed no value for free_bleed_1_low"):
        read_values(text.replace("free_bleed_1_low = 1.0", ""), labels, "outputs free")


# Arithmetic on synthetic values

def two_pole(frequencies, gain, first, second):
    return gain / ((1 + 1j * frequencies / first) * (1 + 1j * frequencies / second))


def test_return_ratio_of_double_injection():
    # Driver: -A v(load) into cmfb beside Yd; load: YL. The true return ratio is A/(Yd + YL).
    frequencies = np.logspace(5, 10, 201)
    omega = 2 * np.pi * frequencies
    gain = 2e-3 / (1 + 1j * frequencies / 3e7)
    driver_admittance = 1e-4 + 1j * omega * 1e-12
    load_admittance = 1j * omega * 5e-15
    load = np.ones_like(omega, dtype=complex)
    driver = -(gain + load_admittance) / driver_admittance
    node = 1 / (gain + driver_admittance + load_admittance)
    loop_current = -load_admittance * node
    found = lnta.return_ratio(driver, load, loop_current)
    hand = gain / (driver_admittance + load_admittance)
    print(f"T at 100 kHz {found[0]:.4f}, hand {hand[0]:.4f}; voltage injection alone {(-driver / load)[-1]:.4g} "
          f"at 10 GHz against {hand[-1]:.4g}")
    assert np.allclose(found, hand, rtol=1e-9)


def test_margin_of_two_poles():
    frequencies = np.logspace(5, 10, 201)
    ratio = two_pole(frequencies, 100, 1e6, 1e8)
    unity = brentq(lambda f: abs(two_pole(np.array(f), 100, 1e6, 1e8)) - 1, 1e6, 1e9)
    hand = 180 + math.degrees(cmath.phase(two_pole(np.array(unity), 100, 1e6, 1e8)))
    margin, found = lnta.loop_margin(frequencies, ratio, "two poles")
    print(f"margin {margin:.4f} degrees at {found / 1e6:.4f} MHz, hand {hand:.4f} degrees at {unity / 1e6:.4f} MHz")
    assert margin == pytest.approx(hand, abs=0.05)
    assert found == pytest.approx(unity, rel=1e-3)


def test_margin_past_180_degrees_unwraps():
    # Three poles at 1 MHz with a gain of 30 cross unity beyond -180 degrees: a negative margin
    frequencies = np.logspace(5, 10, 201)
    ratio = 30 / (1 + 1j * frequencies / 1e6) ** 3
    margin, unity = lnta.loop_margin(frequencies, ratio, "three poles")
    print(f"margin {margin:.2f} degrees at {unity / 1e6:.3f} MHz")
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(30 ** (2 / 3) - 1))), abs=0.1)
    assert margin < 0


def test_loop_that_never_falls_to_unity_fails():
    frequencies = np.logspace(5, 10, 201)
    with pytest.raises(SpiceError, match=r"\|T\| stays above 1 up to 1e\+10 Hz"):
        lnta.loop_margin(frequencies, two_pole(frequencies, 1e6, 1e6, 1e9), "loop")


def test_loop_without_gain_fails():
    frequencies = np.logspace(5, 10, 201)
    with pytest.raises(SpiceError, match=r"\|T\| stays below 1 from 100000 Hz to 1e\+10 Hz"):
        lnta.loop_margin(frequencies, two_pole(frequencies, 0.5, 1e6, 1e8), "loop")


@pytest.mark.parametrize("gain", [0.99, 1.01])
def test_slow_loop_at_the_edge_of_unity_gain(gain):
    # One pole at 10 kHz on the bench's sweep: a DC gain of 1.01 crosses at 1.42 kHz, 0.99 never reaches 1
    frequencies = np.logspace(3, 10, 281)
    ratio = gain / (1 + 1j * frequencies / 1e4)
    if gain < 1:
        with pytest.raises(SpiceError, match=r"\|T\| stays below 1 from 1000 Hz"):
            lnta.loop_margin(frequencies, ratio, "slow loop")
        return
    margin, unity = lnta.loop_margin(frequencies, ratio, "slow loop")
    hand = 1e4 * math.sqrt(gain ** 2 - 1)
    print(f"margin {margin:.3f} degrees at {unity / 1e3:.4f} kHz, hand {hand / 1e3:.4f} kHz")
    assert unity == pytest.approx(hand, rel=0.01)
    assert margin == pytest.approx(180 - math.degrees(math.atan(hand / 1e4)), abs=0.1)


def test_positive_feedback_reads_a_negative_margin():
    # T = -100 at low frequency: the phase starts at -180 degrees and the crossing lies past -270
    frequencies = np.logspace(5, 10, 201)
    margin, unity = lnta.loop_margin(frequencies, two_pole(frequencies, -100, 1e6, 1e8), "loop")
    print(f"margin {margin:.2f} degrees at {unity / 1e6:.3f} MHz")
    assert margin < -45


def sharp_feature(frequencies):
    """A two-pole loop whose phase falls by 270 degrees within one step near 7 MHz and climbs back over a decade."""
    decades = np.log10(frequencies)
    dip = np.interp(decades, [6.800, 6.825, 7.85], [0, -270, 0])
    return two_pole(frequencies, 100, 1e6, 1e8) * np.exp(1j * np.radians(dip))


def test_margin_across_a_sharp_feature():
    frequencies = np.logspace(5, 10, 201)
    assert np.diff(np.log10(frequencies))[0] == pytest.approx(0.025)
    unity = brentq(lambda f: abs(two_pole(np.array(f), 100, 1e6, 1e8)) - 1, 1e6, 1e9)
    hand = 180 + math.degrees(cmath.phase(two_pole(np.array(unity), 100, 1e6, 1e8)))
    unwrapped = 180 + np.interp(math.log(unity), np.log(frequencies),
                                np.degrees(np.unwrap(np.angle(sharp_feature(frequencies)))))
    margin, found = lnta.loop_margin(frequencies, sharp_feature(frequencies), "sharp feature")
    print(f"margin {margin:.3f} degrees at {found / 1e6:.3f} MHz, hand {hand:.3f} degrees; "
          f"unwrapped from the lowest frequency it would read {unwrapped:.1f}")
    assert abs(unwrapped - hand) > 300
    assert margin == pytest.approx(hand, abs=1.0)


def test_loop_with_real_part_below_one_is_read():
    # |T| of 2.99 at 100 kHz with its phase at -85.7 degrees: the real part is 0.22
    frequencies = np.logspace(5, 10, 201)
    ratio = 3 * np.exp(-1j * np.radians(80)) / (1 + 1j * frequencies / 1e6)
    assert ratio[0].real < 1 < abs(ratio[0])
    margin, unity = lnta.loop_margin(frequencies, ratio, "low real part")
    hand = brentq(lambda f: abs(3 / (1 + 1j * f / 1e6)) - 1, 1e5, 1e8)
    print(f"margin {margin:.2f} degrees at {unity / 1e6:.4f} MHz, hand {hand / 1e6:.4f} MHz")
    assert unity == pytest.approx(hand, rel=1e-3)
    assert margin == pytest.approx(180 - 80 - math.degrees(math.atan(hand / 1e6)), abs=0.2)


def test_rising_then_falling_loop_is_read_at_the_fall():
    # |T| rises through 1 near 316 kHz and falls through it near 31.6 MHz with the phase at -120 degrees
    frequencies = np.logspace(5, 10, 201)
    decades = np.log10(frequencies)
    magnitude = np.interp(decades, [5, 6, 7, 8, 10], [-1, 1, 1, -1, -3])
    phase = np.interp(decades, [5, 6, 7, 8, 10], [60, 0, -90, -150, -170])
    ratio = 10 ** magnitude * np.exp(1j * np.radians(phase))
    margin, unity = lnta.loop_margin(frequencies, ratio, "rise and fall")
    print(f"margin {margin:.2f} degrees at {unity / 1e6:.3f} MHz")
    assert unity == pytest.approx(10 ** 7.5, rel=1e-3)
    assert margin == pytest.approx(60, abs=0.5)


@pytest.mark.parametrize("first, second", [(60, 30), (30, 60)])
def test_margin_of_the_worst_crossing(first, second):
    # |T| falls through 1 at 10^5.67 Hz, rises and falls again at 10^7.67 Hz, with a flat phase around each
    frequencies = np.logspace(5, 10, 201)
    decades = np.log10(frequencies)
    magnitude = np.interp(decades, [5, 6, 7, 8, 10], [1, -0.5, 1, -0.5, -2])
    phase = np.interp(decades, [5, 5.5, 6, 7, 7.5, 8.5, 10],
                      [-10, first - 180, first - 180, -90, second - 180, second - 180, -200])
    ratio = 10 ** magnitude * np.exp(1j * np.radians(phase))
    margin, unity = lnta.loop_margin(frequencies, ratio, "two crossings")
    print(f"margin {margin:.2f} degrees at {unity / 1e6:.4f} MHz")
    assert margin == pytest.approx(min(first, second), abs=1e-6)
    assert unity == pytest.approx(10 ** (5 + 2 / 3 if first < second else 7 + 2 / 3), rel=1e-6)


@pytest.mark.parametrize("loops, expected", [({"c0": (50.0, 1e8), "cp": (70.0, 2e8)}, (50.0, 1e8)),
                                             ({"c0": (70.0, 1e8), "cp": (50.0, 2e8)}, (50.0, 2e8))])
def test_worst_load(loops, expected):
    assert lnta.worst_loop(loops) == expected


# The least split lies on the load whose fast crossing is the higher, so it is no ratio of the worst loops
@pytest.mark.parametrize("fast, slow, expected", [
    ({"c0": (60.0, 1e7), "cp": (80.0, 2e7)}, {"c0": (95.0, 1e5), "cp": (90.0, 4e5)}, 50.0),
    ({"c0": (80.0, 2e7), "cp": (60.0, 1e7)}, {"c0": (90.0, 4e5), "cp": (95.0, 1e5)}, 50.0),
])
def test_split_of_the_worst_load(fast, slow, expected):
    assert lnta.loop_split({"fast": fast, "slow": slow}) == expected


def test_split_without_a_load_fails():
    with pytest.raises(KeyError, match="cp"):
        lnta.loop_split({"fast": {"c0": (60.0, 1e7), "cp": (80.0, 2e7)}, "slow": {"c0": (95.0, 1e5)}})


@pytest.mark.parametrize("high, low, expected", [(0.02, -0.01, 0.02), (0.01, -0.02, -0.02), (-0.001, -0.03, -0.03),
                                                 (0.03, 0.001, 0.03)])
def test_cm_error_of_largest_magnitude(high, low, expected):
    assert lnta.signed_largest(high, low) == expected


def test_leak_counts_a_negative_conductance_as_zero():
    assert lnta.leak_time(5e-12, -3e-6, 20e-15, TC) == pytest.approx(lnta.leak_time(5e-12, 0.0, 20e-15, TC))
    assert lnta.leak_time(5e-12, 0.0, 20e-15, TC) == pytest.approx(5e-12 / (30e-15 / 2.5e-9))
    assert lnta.leak_time(5e-12, 25e-6, 20e-15, TC) == pytest.approx(5e-12 / 24.5e-6)


def test_settling_time_of_an_exponential():
    times = np.linspace(0, 8e-6, 1601)
    current = 1e-3 * (1 - 0.5 * np.exp(-times / 0.4e-6))
    hand = 0.4e-6 * math.log(0.5 / 0.01)
    found = lnta.settling_time(times, current, "start-up")
    print(f"settled at {found * 1e6:.4f} us, hand {hand * 1e6:.4f} us")
    assert found == pytest.approx(hand, rel=1e-3)


@pytest.mark.parametrize("tau, message", [(2e-6, "has not settled"), (None, "has not started")])
def test_start_up_that_does_not_settle_fails(tau, message):
    times = np.linspace(0, 8e-6, 1601)
    current = np.zeros_like(times) if tau is None else 1e-3 * (1 - np.exp(-times / tau))
    with pytest.raises(SpiceError, match=message):
        lnta.settling_time(times, current, "start-up")


def test_start_up_into_another_state_fails():
    lnta.check_started(1.02e-3, 1.0e-3)
    with pytest.raises(SpiceError, match="started into another state"):
        lnta.check_started(0.02e-3, 1.0e-3)


LOOP_CASE = """\
.subckt other a b
XMcmp a cmfb b b sky130_fd_pr__nfet_01v8
.ends
.subckt lnta vdd vss inp inn outp outn vcm
* sinks
XMcmp snp cmfb vss vss
+ sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=6
xmcmn snn CMFB vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=6 ; sink
XMcmd cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=3
.ends lnta
"""


def test_loop_break_moves_only_the_load_gates():
    found = lnta.break_loop(LOOP_CASE, "case").splitlines()
    print("\n".join(found))
    assert found[1] == "XMcmp a cmfb b b sky130_fd_pr__nfet_01v8"
    assert found[5] == "XMcmp snp cmfb_load vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=6"
    assert found[6] == "xmcmn snn cmfb_load vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=6"
    assert found[7] == "XMcmd cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=3"
    assert found[9:] == ["vloop cmfb_load cmfb dc 0 ac 1", "iloop vss cmfb dc 0 ac 0", ".ends lnta"]


@pytest.mark.parametrize("old, new, message", [
    ("xmcmn snn", "xmcmx snn", "the CMFB load XMcmn is not a card of .subckt lnta"),
    ("xmcmn snn CMFB", "xmcmn snn cmfb2", "the CMFB load XMcmn in case does not connect to net cmfb"),
    (".subckt lnta", ".subckt lnta2", "case has no .subckt lnta"),
])
def test_loop_break_refuses(old, new, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        lnta.break_loop(LOOP_CASE.replace(old, new), "case")


SLOW_CASE = """\
.subckt other a b
XMsob a cms b b sky130_fd_pr__pfet_01v8
.ends
.subckt lnta vdd vss inp inn outp outn vcm
* slow loop
XMxa cms cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8
XCslow cms vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XMsob vbbm cms vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=2
XMsos vbns CMS vdd vdd
+ sky130_fd_pr__pfet_01v8 W=4 L=1 m=3 ; sinks' gates
XMcmp snp cmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=3
.ends lnta
"""


def test_slow_loop_break_moves_only_its_load_gates():
    found = lnta.break_loop(SLOW_CASE, "case", lnta.SLOW, lnta.SLOW_LOADS).splitlines()
    print("\n".join(found))
    assert found[1] == "XMsob a cms b b sky130_fd_pr__pfet_01v8"
    assert found[5:7] == ["XMxa cms cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8",
                          "XCslow cms vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1"]
    assert found[7] == "XMsob vbbm cms_load vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=2"
    assert found[8] == "XMsos vbns cms_load vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 m=3"
    assert found[9] == "XMcmp snp cmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=3"
    assert found[10:] == ["* CMFB loop opened at cms by the lnta bench", "vloop cms_load cms dc 0 ac 1",
                          "iloop vss cms dc 0 ac 0", ".ends lnta"]


@pytest.mark.parametrize("old, new, message", [
    ("XMsos vbns", "XMsoq vbns", "the CMFB load XMsos is not a card of .subckt lnta"),
    ("XMsob vbbm cms", "XMsob vbbm cmsx", "the CMFB load XMsob in case does not connect to net cms"),
    ("XMsob vbbm cms", "XMsob vbbm cmfb", "the CMFB load XMsob in case does not connect to net cms"),
])
def test_slow_loop_break_refuses(old, new, message):
    with pytest.raises(SpiceError, match=re.escape(message)):
        lnta.break_loop(SLOW_CASE.replace(old, new), "case", lnta.SLOW, lnta.SLOW_LOADS)


@pytest.mark.parametrize("loop", list(lnta.LOOPS))
def test_lnta_opens_at_each_control_net(loop):
    # Only the cards of the loop's loads change, and the sources join the end of the cell
    netlist = ROOT / "build" / "spice" / "lnta.spice"
    assert netlist.is_file(), f"{netlist} is missing; make test builds it with make views"
    net, loads = lnta.LOOPS[loop]
    text = netlist.read_text()
    before, after = (Counter(tuple(line.split()) for line in re.sub(r"\n\+", " ", deck).splitlines()
                             if line.strip() and not line.startswith("*"))
                     for deck in (text, lnta.break_loop(text, netlist, net, loads)))
    removed, added = before - after, after - before
    print(f"{loop} loop at {net}: {' '.join(card[0] for card in removed)} moved")
    assert sorted(card[0] for card in removed) == sorted(loads)
    assert sorted(card[0] for card in added) == sorted([*loads, "iloop", "vloop"])
    for card in added:
        if card[0] in loads:
            assert card[2] == f"{net}_load" and net not in card


def test_decks_keep_to_the_kit_rules(tmp_path):
    setup = core.Setup(header(tmp_path), IDEAL, tmp_path)
    array = lnta.read_array()
    decks = [lnta.held_deck(setup, lnta.PORTS), lnta.free_deck(setup, lnta.PORTS, array),
             lnta.startup_deck(setup, lnta.PORTS), lnta.inject_deck(setup, lnta.PORTS)]
    for loop, (net, _) in lnta.LOOPS.items():
        broken = lnta.loop_netlist(setup, loop)
        assert broken.name == f"lnta_loop_{loop}.spice"
        for load in lnta.LOOP_LOADS:
            deck = lnta.loop_deck(setup, lnta.PORTS, broken, load, array, net)
            assert deck.startswith(f"* lnta bench, CMFB loop at {net} with {lnta.LOOP_LOADS[load]}\n")
            assert f'.include "{broken.resolve()}"' in deck
            assert f"real(v(xdut.{net}_load))" in deck
            decks.append(deck)
    assert len(decks) == 8
    for deck in decks:
        lines = deck.splitlines()
        print(lines[0])
        assert lines[0].startswith("* lnta bench, ")
        assert not any(line.lower().startswith((".if", ".option")) for line in lines)
    assert "xarr outp outn vss vss vss vss mimarray_c0" in decks[1].splitlines()


# Refusals of the whole bench

def bench_fails(tmp_path, message, netlist=IDEAL, **changes):
    done = run_bench(tmp_path / "run", netlist, header(tmp_path), **changes)
    print(f"exit {done.returncode}: {done.stderr.strip()}")
    assert done.returncode != 0
    assert done.stdout == ""
    assert re.search(message, done.stderr)


def changed_netlist(tmp_path, old, new):
    text = IDEAL.read_text()
    assert old in text
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(old, new))
    return path


def test_missing_netlist_fails(tmp_path):
    bench_fails(tmp_path, "SIGNOFF_NETLIST names .*nothere.spice, which is not a file",
                SIGNOFF_NETLIST=tmp_path / "nothere.spice")
    bench_fails(tmp_path, "SIGNOFF_HEADER is not set", SIGNOFF_HEADER=None)


@pytest.mark.parametrize("old, new, message", [
    (".subckt lnta ", ".subckt lnta_v2 ", r"has no \.subckt lnta \(subcircuits found: ideal_sink, ideal_nfet, ideal_bleeder, "
                                          r"lnta_v2\)"),
    ("outp outn vcm\n", "outp outn\n", "lacks 'vcm' and has extra 'none'"),
    ("outp outn vcm\n", "outp outn vcm vbias\n", "lacks 'none' and has extra 'vbias'"),
    ("XMcmn outn", "XMsink outn", "the CMFB load XMcmn is not a card of .subckt lnta"),
    ("rdiff outp outn {ideal_rdiff}", "rdiff outp outn {ideal_rdiff}\nxbroken outp outn nosuchcell",
     "ngspice failed"),
    ("ideal_gsink=5u", "ideal_gsink=1n", r"fast CMFB loop with C0 and its wiring: \|T\| stays below 1"),
    # A slow DC gain of 0.92 with the fast loop closed, just short of unity
    ("ideal_gslow=10u", "ideal_gslow=1u",
     r"slow CMFB loop with C0 and its wiring: \|T\| stays below 1 from 1000 Hz"),
])
def test_netlist_that_cannot_be_read_fails(tmp_path, old, new, message):
    bench_fails(tmp_path, message, netlist=changed_netlist(tmp_path, old, new))


def test_missing_array_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lnta, "ARRAY", tmp_path / "mimarray_c0.spice")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(IDEAL))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert core.main("lnta", lnta.measure) == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert captured.out == ""
    assert re.search(r"error: lnta: no C0 array netlist at .*mimarray_c0.spice; build it with make views",
                     captured.err)
