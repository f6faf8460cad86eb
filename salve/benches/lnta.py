"""LNTA bench"""

import math
import resource
import sys
import time
from pathlib import Path

import numpy as np

from salve import transfer
from salve.benches import core
from salve.spice import (ROOT, SpiceError, capacitors_between, card_words, number, read_values, run_ngspice,
                         subcircuit, subcircuits)
from salve.waveform import Waveform

BENCH = "lnta"
BLOCK = "lnta"
PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm")
GATES = ("gp", "gn")

HARMONIC = 3 * core.CARRIER
OFFSETS = (0.0, 0.05, -0.05)

# C0 array of the block between the outputs, with group b and the dummies on vss
ARRAY = ROOT / "build" / "spice" / "mimarray_c0.spice"
ARRAY_CELL = "mimarray_c0"
ARRAY_NETS = {"a_top": "outp", "a_bot": "outn", "b_top": "vss", "b_bot": "vss", "dummy": "vss", "vss": "vss"}
ARRAY_INSTANCE = "xarr"

# Extracted wiring of mimarray_c0 at tt, from doc/mimarray.md. The dummies and group b
# sit on vss in these decks, so each plate's wiring to them is wiring to vss.
WIRING_PLATES = 81.6e-15
WIRING_TOP = 33.6e-15 + 67.2e-15 + 6.9e-15
WIRING_BOTTOM = 34.6e-15 + 68.1e-15 + 6.9e-15

# Switches and wiring on each output, also the Cp of the leak
SWITCH_LOAD = 10e-15

# The block resets the plates across the outputs every 40 ns, about C0 over 40 ns, so the decks with
# free outputs join them by this resistance to keep a sample's offset current from pulling them apart
RESET_PATH = 8e3

# Current into each output, and out of each, for the common-mode authority
INJECT = 50e-6

INSTANCE = "xdut"

FREE_STOP = 70e-9
CM_WINDOW = (40e-9, 60e-9)

# Each CMFB loop opened at its control net: the fast loop at the gates of the n-side CMFB sinks, and
# the slow loop at the gates of its output devices, which feed the bleeders' and the sinks' gates.
# The other loop stays closed while one is read.
CMFB = "cmfb"
CMFB_LOADS = ("XMcmp", "XMcmn")
SLOW = "cms"
SLOW_LOADS = ("XMsob", "XMsos")
LOOPS = {"fast": (CMFB, CMFB_LOADS), "slow": (SLOW, SLOW_LOADS)}
LOOP_START = 1e3
LOOP_STOP = 1e10
LOOP_POINTS = 40
LOOP_LOADS = {"c0": "C0 and its wiring", "cp": "Cp alone"}

RAMP = 1e-6
STARTUP_STOP = 8e-6
STARTUP_MAX_STEP = 5e-9
SETTLE_BAND = 0.01
SETTLE_HOLD = 2e-6
STARTUP_AGREEMENT = 0.05


def block_ports(netlist):
    """The port order of lnta in a netlist."""
    return core.cell_ports(netlist, BLOCK, PORTS)


def read_array(path=None):
    """(path, instance card, ngspice names of the group-a units) of the C0 array netlist."""
    path = Path(path or ARRAY)
    if not path.is_file():
        raise SpiceError(f"no C0 array netlist at {path}; build it with make views")
    ports, _ = subcircuit(path, ARRAY_CELL, "C0 array")
    if sorted(ports) != sorted(ARRAY_NETS):
        raise SpiceError(f".subckt {ARRAY_CELL} in {path} has ports '{' '.join(ports)}', "
                         f"not '{' '.join(ARRAY_NETS)}'")
    cells = subcircuits(path.read_text(errors="replace"))
    units, _ = capacitors_between(cells, ARRAY_CELL, ("a_top", "a_bot"), instance=ARRAY_INSTANCE)
    if not units:
        raise SpiceError(f"{path} has no MIM unit between a_top and a_bot")
    card = f"{ARRAY_INSTANCE} {' '.join(ARRAY_NETS[port] for port in ports)} {ARRAY_CELL}"
    return path, card, units


def break_loop(text, netlist="", net=CMFB, loads=CMFB_LOADS):
    """The netlist text with a CMFB loop of lnta opened at a control net.

    The gates of the loads on net move to net_load, vloop joins net_load to net, and
    iloop injects into net. vloop starts at AC 1 and iloop at AC 0.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", BLOCK]),
                 None)
    if start is None:
        raise SpiceError(f"{netlist} has no .subckt {BLOCK}")

    def ends():
        found = next((index for index in range(start + 1, len(lines))
                      if lines[index].lower().split()[:1] == [".ends"]), None)
        if found is None:
            raise SpiceError(f".subckt {BLOCK} in {netlist} has no .ends")
        return found

    # Find each card of the subcircuit with its continuation lines
    end = ends()
    cards = {}
    index = start + 1
    while index < end:
        first = index
        index += 1
        while index < end and lines[index].lstrip().startswith("+"):
            index += 1
        words = lines[first].split()
        if words and not words[0].startswith("*"):
            cards[words[0].lower()] = (first, index)

    # Move the gates of the loads to net_load
    edits = []
    for name in loads:
        if name.lower() not in cards:
            raise SpiceError(f"the CMFB load {name} is not a card of .subckt {BLOCK} in {netlist}")
        first, after = cards[name.lower()]
        card = " ".join(line.strip().lstrip("+") for line in lines[first:after]).split(";", 1)[0]
        words = card_words(card)
        nets = [position for position, word in enumerate(words) if "=" not in word][1:-1]
        hits = [position for position in nets if words[position].lower() == net]
        if not hits:
            raise SpiceError(f"the CMFB load {name} in {netlist} does not connect to net {net}")
        for position in hits:
            words[position] = f"{net}_load"
        edits.append((first, after, " ".join(words)))
    for first, after, card in sorted(edits, reverse=True):
        lines[first:after] = [card]

    # Add the injection sources
    end = ends()
    lines[end:end] = [f"* CMFB loop opened at {net} by the lnta bench", f"vloop {net}_load {net} dc 0 ac 1",
                      f"iloop vss {net} dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def series_prints(prefix, vectors):
    """Control lines that print every point of some vectors as prefix_name_k = value, and their count.

    echo gives six digits, which is ample for the ratios and times read here. A new vector
    for each point would give more, but takes seconds for a few thousand points.
    """
    lines = [f"let {prefix}_{name} = {expression}" for name, expression in vectors.items()]
    first = next(iter(vectors))
    lines += [f"let {prefix}_count = length({prefix}_{first})", f"print {prefix}_count", "let bench_point = 0",
              f"while bench_point < {prefix}_count"]
    for name in vectors:
        lines += [f"let bench_sample = {prefix}_{name}[bench_point]",
                  f'echo "{prefix}_{name}_$&bench_point = $&bench_sample"']
    lines += ["let bench_point = bench_point + 1", "end"]
    return lines


def read_series(text, prefix, names, context):
    """{name: array} of what series_prints printed."""
    count = read_values(text, {f"{prefix}_count": f"the point count of {prefix}"}, context)[f"{prefix}_count"]
    if count < 2 or count != int(count):
        raise SpiceError(f"{context}: {prefix} has {count:g} points")
    points = range(int(count))
    labels = {f"{prefix}_{name}_{point}": f"point {point} of {prefix}_{name}" for name in names for point in points}
    values = read_values(text, labels, context)
    return {name: np.array([values[f"{prefix}_{name}_{point}"] for point in points]) for name in names}


def deck_head(setup, title, netlist=None, extra=()):
    lines = [f"* {title}", f'.include "{Path(setup.header).resolve()}"',
             f'.include "{Path(netlist or setup.netlist).resolve()}"']
    return lines + [f'.include "{Path(path).resolve()}"' for path in extra]


def load_cards(load, array_card):
    """The switches on each output, the reset path across them, and for the C0 load the array with its wiring."""
    lines = ["* switches, wiring and the reset path", f"cswitchp outp vss {number(SWITCH_LOAD)}",
             f"cswitchn outn vss {number(SWITCH_LOAD)}", f"rreset outp outn {number(RESET_PATH)}"]
    if load == "c0":
        lines += ["* C0 array and its extracted wiring", array_card, f"cwireab outp outn {number(WIRING_PLATES)}",
                  f"cwiretop outp vss {number(WIRING_TOP)}", f"cwirebot outn vss {number(WIRING_BOTTOM)}"]
    return lines


def held_deck(setup, ports, source_dc=None):
    source = "{vdd/2}" if source_dc is None else number(source_dc)
    gate = f"v(xdut.{GATES[0]})-v(xdut.{GATES[1]})"
    lines = deck_head(setup, "lnta bench, difference of the outputs held")
    lines += [
        f".param bench_source={source} bench_offset=0",
        "",
        "* supplies and inputs",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vinp inp 0 dc {bench_source} ac 0.5",
        "vinn inn 0 dc {bench_source} ac 0.5 180",
        "",
        "* block, outputs held apart by the offset",
        f"xdut {' '.join(ports)} {BLOCK}",
        "vholdp outp hold dc {bench_offset/2} ac 0",
        "vholdn outn hold dc {-bench_offset/2} ac 0 180",
        "",
        "* Leave hold without a DC path, so that the CMFB sets the common mode, and ground it for AC,",
        "* so that each side's current is read at its own output (Y11 - Y12)",
        "chold hold 0 1",
        "",
        ".control",
        "op",
        "let vcm_dc = v(vcm)",
        "let supply = -i(vvdd)",
        "print vcm_dc supply",
        *core.bleeder_prints(INSTANCE, "bleed_0"),
    ]

    # Gm with the outputs held
    for label, frequency in (("gm10", core.GM_FREQUENCY), ("gm200", core.CARRIER)):
        lines.append(f"ac lin 1 {number(frequency)} {number(frequency)}")
        lines += core.complex_prints(label, {"vid": "v(inp)-v(inn)", "ip": "i(vholdp)", "in": "i(vholdn)",
                                             "gate": gate})

    # Differential output admittance and the bleeder currents in each DC state
    for state, offset in enumerate(OFFSETS):
        if state:
            lines += [f"alterparam bench_offset={number(offset)}", "reset", "op",
                      *core.bleeder_prints(INSTANCE, f"bleed_{state}")]
        lines += ["alter @vinp[acmag]=0", "alter @vinn[acmag]=0", "alter @vholdp[acmag]=1", "alter @vholdn[acmag]=1"]
        for label, frequency in (("y200", core.CARRIER), ("y600", HARMONIC)):
            lines.append(f"ac lin 1 {number(frequency)} {number(frequency)}")
            lines += core.complex_prints(f"{label}_{state}", {"ip": "i(vholdp)", "in": "i(vholdn)"})
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_labels():
    labels = {"vcm_dc": "the operating point", "supply": "the operating point"}
    names = [f"{label}_{name}" for label in ("gm10", "gm200") for name in ("vid", "ip", "in", "gate")]
    names += [f"{label}_{state}_{name}" for state in range(len(OFFSETS)) for label in ("y200", "y600")
              for name in ("ip", "in")]
    for name in names:
        labels |= {f"{name}_re": "the held outputs", f"{name}_im": "the held outputs"}
    labels |= {f"bleed_{state}_{index}": "the bleeder current of the held outputs"
               for state in range(len(OFFSETS)) for index in range(len(core.BLEEDERS))}
    return labels


def free_deck(setup, ports, array):
    path, array_card, units = array
    amplitude = core.AMPLITUDE / 2
    tone = f"{number(core.CARRIER)} {number(core.TONE_LEAD)}"
    window = f"from={number(CM_WINDOW[0])} to={number(CM_WINDOW[1])}"
    lines = deck_head(setup, "lnta bench, outputs free on C0", extra=[path])
    lines += [
        "",
        "* supplies and a differential tone from its zero crossing",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        f"vinp inp 0 dc {{vdd/2}} sin({{vdd/2}} {number(amplitude)} {tone})",
        f"vinn inn 0 dc {{vdd/2}} sin({{vdd/2}} {number(-amplitude)} {tone})",
        "",
        f"xdut {' '.join(ports)} {BLOCK}",
        *load_cards("c0", array_card),
        "",
        ".control",
        f"save outp outn vcm {' '.join(core.bleeder_vector(INSTANCE, bleeder) for bleeder in core.BLEEDERS)}",
        f"tran {number(core.STEP)} {number(FREE_STOP)} 0 {number(core.MAX_STEP)}",
        "let cm = (v(outp)+v(outn))/2 - v(vcm)",
        f"meas tran cm_high max cm {window}",
        f"meas tran cm_low min cm {window}",
        *core.bleeder_range_lines("free", *CM_WINDOW, instance=INSTANCE),
        *core.capacitor_prints(units),
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def free_labels(array):
    labels = {"cm_high": "the common-mode error", "cm_low": "the common-mode error"}
    labels |= core.bleeder_range_labels("free")
    return labels | {f"c0_{index}": "C0" for index in range(len(array[2]))}


def quiet_inputs():
    """The supplies, and both inputs at vdd/2 with no signal."""
    return ["", "* supplies and inputs", "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vinp inp 0 dc {vdd/2}",
            "vinn inn 0 dc {vdd/2}", ""]


def inject_deck(setup, ports):
    lines = deck_head(setup, "lnta bench, current injected into the free outputs")
    lines += [
        f".param bench_inject={number(INJECT)}",
        *quiet_inputs(),
        f"xdut {' '.join(ports)} {BLOCK}",
        f"rreset outp outn {number(RESET_PATH)}",
        "iinjectp vss outp dc {bench_inject}",
        "iinjectn vss outn dc {bench_inject}",
        "",
        ".control",
    ]
    for label, current in (("into", INJECT), ("from", -INJECT)):
        if label != "into":
            lines += [f"alterparam bench_inject={number(current)}", "reset"]
        lines += ["op", f"let inject_{label} = (v(outp)+v(outn))/2 - v(vcm)", f"print inject_{label}"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(setup, ports, broken, load, array, net=CMFB):
    path, array_card, _ = array
    sweep = f"ac dec {LOOP_POINTS} {number(LOOP_START)} {number(LOOP_STOP)}"
    lines = deck_head(setup, f"lnta bench, CMFB loop at {net} with {LOOP_LOADS[load]}", netlist=broken,
                      extra=[path] if load == "c0" else [])
    lines += [
        *quiet_inputs(),
        f"xdut {' '.join(ports)} {BLOCK}",
        *load_cards(load, array_card),
        "",
        ".control",
        "* voltage injection",
        sweep,
        *series_prints("volt", {"frequency": "real(frequency)",
                                "driver_re": f"real(v(xdut.{net}))", "driver_im": f"imag(v(xdut.{net}))",
                                "load_re": f"real(v(xdut.{net}_load))", "load_im": f"imag(v(xdut.{net}_load))"}),
        "* current injection",
        "alter @v.xdut.vloop[acmag]=0",
        "alter @i.xdut.iloop[acmag]=1",
        sweep,
        *series_prints("curr", {"frequency": "real(frequency)", "loop_re": "real(i(v.xdut.vloop))",
                                "loop_im": "imag(i(v.xdut.vloop))"}),
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def startup_deck(setup, ports):
    lines = deck_head(setup, "lnta bench, start-up")
    lines += [
        "",
        "* supply ramp, inputs at 0 V",
        f"vvdd vdd 0 pwl(0 0 {number(RAMP)} {{vdd}})",
        "vvss vss 0 0",
        "vinp inp 0 0",
        "vinn inn 0 0",
        "",
        "* block, outputs free on the switches and the reset path",
        f"xdut {' '.join(ports)} {BLOCK}",
        *load_cards("cp", ""),
        "",
        ".control",
        f"tran {number(STARTUP_MAX_STEP / 5)} {number(STARTUP_STOP)} 0 {number(STARTUP_MAX_STEP)}",
        *series_prints("start", {"time": "time", "supply": "-i(vvdd)"}),
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, deck, name, what):
    """Run one deck in one ngspice process and return what it printed."""
    print(f"{BENCH}: {what} on {setup.netlist}", file=sys.stderr, flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    text = run_ngspice(setup.folder, deck, what, name=name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{BENCH}: ngspice took {cpu:.1f} s of CPU, {time.monotonic() - started:.1f} s in all", file=sys.stderr,
          flush=True)
    return text


def pair(values, name):
    return complex(values[f"{name}_re"], values[f"{name}_im"])


def raw_transconductance(values, label):
    """(I into outp - I into outn)/(2 vid), positive for a pfet input."""
    return (pair(values, f"{label}_in") - pair(values, f"{label}_ip")) / (2 * pair(values, f"{label}_vid"))


def high_pass(values):
    """The high-pass factor of the input coupling at 10 MHz, taken as 1 at 200 MHz."""
    at_gm = pair(values, "gm10_gate") / pair(values, "gm10_vid")
    at_carrier = pair(values, "gm200_gate") / pair(values, "gm200_vid")
    return abs(at_gm) / abs(at_carrier)


def transconductance(values):
    return abs(raw_transconductance(values, "gm10")) / high_pass(values)


def flatness_db(values):
    ratio = abs(raw_transconductance(values, "gm200")) / abs(raw_transconductance(values, "gm10"))
    return 20 * math.log10(ratio * high_pass(values))


def admittances(values, label):
    """Y of outp and of outn in each DC state, from the currents into the block with outp at +1 and outn at -1."""
    found = []
    for state in range(len(OFFSETS)):
        found += [-pair(values, f"{label}_{state}_ip"), pair(values, f"{label}_{state}_in")]
    return found


def signed_largest(high, low):
    return high if abs(high) >= abs(low) else low


def leak_time(c0, gout, cout, tc):
    """tau = C0/(Cp/(Tc/2) + gout/2), with a negative conductance counted as zero."""
    return c0 / ((cout + SWITCH_LOAD) / (tc / 2) + max(gout, 0.0) / 2)


def return_ratio(driver, load, loop_current):
    """Middlebrook's T from double injection at cmfb.

    driver and load are v(cmfb) and v(cmfb_load) with vloop at AC 1. loop_current is
    i(vloop) with 1 A injected into cmfb. ngspice counts i(vloop) from cmfb_load through the
    source into cmfb, so -i(vloop) flows on into the load side and 1 + i(vloop) into the
    driver side. Ti is the second over the first.
    """
    driver, load, loop_current = (np.asarray(value, dtype=complex) for value in (driver, load, loop_current))
    voltage_ratio = -driver / load
    current_ratio = -(1 + loop_current) / loop_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_margin(frequencies, ratio, context):
    """(phase margin in degrees, unity-gain frequency) of a return ratio.

    Every fall of |T| through 1 is interpolated in log f, wherever it lies, and the one with the
    least margin is taken. The phase at a crossing is folded into one turn, -360 to 0 degrees,
    rather than unwrapped from the lowest frequency, because a sharp feature below the crossing
    can carry an unwrapped phase a whole turn away.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    magnitude = np.log(np.abs(ratio))
    angle = np.degrees(np.angle(ratio))
    crossings = []
    for index in range(len(ratio) - 1):
        if magnitude[index] >= 0 > magnitude[index + 1] or magnitude[index] > 0 >= magnitude[index + 1]:
            fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
            low, high = np.log(frequencies[index]), np.log(frequencies[index + 1])

            # Take the shorter way round between the two points
            step = (angle[index + 1] - angle[index] + 180) % 360 - 180
            phase = -((-(angle[index] + fraction * step)) % 360)
            crossings.append((180 + float(phase), math.exp(low + fraction * (high - low))))
    if not crossings:
        if np.all(magnitude < 0):
            raise SpiceError(f"{context}: |T| stays below 1 from {frequencies[0]:g} Hz to {frequencies[-1]:g} Hz, "
                             f"so the loop has no unity-gain crossing to hold a margin at")
        raise SpiceError(f"{context}: |T| stays above 1 up to {frequencies[-1]:g} Hz, so the loop has no "
                         f"unity-gain crossing in the sweep")
    return min(crossings)


def worst_loop(loops):
    """(margin, unity-gain frequency) of the load with the least margin."""
    return min(loops.values())


def loop_split(loop_margins):
    """The least ratio, over the loads, of the fast loop's unity-gain frequency to the slow loop's."""
    return min(loop_margins["fast"][load][1] / loop_margins["slow"][load][1] for load in LOOP_LOADS)


def settling_time(times, current, context):
    """The last time that the current lies outside SETTLE_BAND of its final value, interpolated."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    final = current[-1]
    if not final > 0:
        raise SpiceError(f"{context}: the supply current at {times[-1] * 1e6:g} us is {final:.4g} A, "
                         f"so the block has not started")
    excess = np.abs(current - final) - SETTLE_BAND * final
    outside = np.nonzero(excess > 0)[0]
    if not len(outside):
        return 0.0
    index = int(outside[-1])
    fraction = excess[index] / (excess[index] - excess[index + 1])
    settled = times[index] + fraction * (times[index + 1] - times[index])
    if settled > times[-1] - SETTLE_HOLD:
        raise SpiceError(f"{context}: the supply current is still outside {SETTLE_BAND:.0%} of its final value "
                         f"at {settled * 1e6:.3f} us, less than {SETTLE_HOLD * 1e6:g} us before the end of the "
                         f"run, so it has not settled")
    return float(settled)


def check_started(settled_current, supply):
    """Refuse a start-up that settles away from the operating point of the held deck."""
    if abs(settled_current - supply) > STARTUP_AGREEMENT * abs(supply):
        raise SpiceError(f"start-up: the supply current settles at {settled_current * 1e3:.4g} mA, "
                         f"against {supply * 1e3:.4g} mA at the operating point, so the block started into "
                         f"another state")


def gm_balance_pct(values):
    """|I(outp)|/|I(outn)| - 1 at 10 MHz, in percent."""
    return 100 * (abs(pair(values, "gm10_ip")) / abs(pair(values, "gm10_in")) - 1)


def held_bleeders(values, free_values):
    """The bleeder currents of every held state, refused outside the range of the free run."""
    held = {(f"held outputs at an offset of {offset * 1e3:g} mV", index): values[f"bleed_{state}_{index}"]
            for state, offset in enumerate(OFFSETS) for index in range(len(core.BLEEDERS))}
    core.check_bleeders(held, core.bleeder_range(free_values, "free"))
    return list(held.values())


def held(setup, source_dc=None, ports=None):
    """Values of the held deck, with the inputs' DC at source_dc (vdd/2 when None)."""
    ports = ports or block_ports(setup.netlist)
    text = simulate(setup, held_deck(setup, ports, source_dc), "held", "outputs held")
    return read_values(text, held_labels(), "outputs held")


def gm_at_source(setup, source_dc):
    """Gm at 10 MHz in siemens with the inputs' DC at source_dc."""
    return transconductance(held(setup, source_dc))


def free(setup, ports, array):
    text = simulate(setup, free_deck(setup, ports, array), "free", "outputs free on C0")
    return read_values(text, free_labels(array), "outputs free")


def injected(setup, ports):
    """(common mode less vcm with INJECT into each output, the same with INJECT drawn from each)."""
    text = simulate(setup, inject_deck(setup, ports), "inject", "current injected")
    labels = {f"inject_{label}": "the injected common mode" for label in ("into", "from")}
    values = read_values(text, labels, "current injected")
    return values["inject_into"], values["inject_from"]


def loop_netlist(setup, loop="fast"):
    """Write the netlist with one CMFB loop opened into the run folder, and return its path."""
    net, loads = LOOPS[loop]
    text = Path(setup.netlist).read_text(errors="replace")
    path = Path(setup.folder) / f"lnta_loop_{loop}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(break_loop(text, setup.netlist, net, loads))
    return path


def cmfb_loop(setup, ports, broken, load, array, loop="fast"):
    """(phase margin, unity-gain frequency) of one CMFB loop with one output load."""
    net, _ = LOOPS[loop]
    what = f"{loop} CMFB loop with {LOOP_LOADS[load]}"
    context = what
    text = simulate(setup, loop_deck(setup, ports, broken, load, array, net), f"loop_{loop}_{load}", what)
    voltage = read_series(text, "volt", ("frequency", "driver_re", "driver_im", "load_re", "load_im"), context)
    current = read_series(text, "curr", ("frequency", "loop_re", "loop_im"), context)
    if voltage["frequency"].shape != current["frequency"].shape or \
            not np.allclose(voltage["frequency"], current["frequency"], rtol=1e-5):
        raise SpiceError(f"{context}: the two injection runs have different frequencies")
    ratio = return_ratio(voltage["driver_re"] + 1j * voltage["driver_im"],
                         voltage["load_re"] + 1j * voltage["load_im"],
                         current["loop_re"] + 1j * current["loop_im"])
    return loop_margin(voltage["frequency"], ratio, context)


def loops(setup, ports, array):
    """{loop: {load: (phase margin, unity-gain frequency)}} of each CMFB loop with each output load."""
    found = {}
    for loop in LOOPS:
        broken = loop_netlist(setup, loop)
        found[loop] = {load: cmfb_loop(setup, ports, broken, load, array, loop) for load in LOOP_LOADS}
    return found


def startup(setup, ports):
    """(start-up time, settled supply current)."""
    context = "start-up"
    text = simulate(setup, startup_deck(setup, ports), "startup", "start-up")
    found = read_series(text, "start", ("time", "supply"), context)

    # Count from the end of the supply ramp
    settled = settling_time(found["time"], found["supply"], context)
    return max(settled - RAMP, 0.0), float(found["supply"][-1])


def c0_of(free_values):
    return sum(value for name, value in free_values.items() if name.startswith("c0_"))


def common_mode_figures(free_values, loop_margins):
    """The figures of the free run and the loops."""
    margin, unity = worst_loop(loop_margins["fast"])
    slow_margin, slow_unity = worst_loop(loop_margins["slow"])
    return [
        ("cm_error_mv", signed_largest(free_values["cm_high"], free_values["cm_low"]) * 1e3),
        ("cmfb_margin_deg", margin),
        ("cmfb_unity_mhz", unity / 1e6),
        ("cmfb_slow_margin_deg", slow_margin),
        ("cmfb_slow_unity_mhz", slow_unity / 1e6),
        ("cmfb_split", loop_split(loop_margins)),
    ]


def figures(values, free_values, inject, loop_margins, start, tc):
    """The printed figures from the held values, the free run, the injection, the loop margins and the start-up."""
    bleeders = held_bleeders(values, free_values)
    y200 = admittances(values, "y200")
    y600 = admittances(values, "y600")
    gout = max(value.real for value in y200)
    cout = max(value.imag for value in y200) / (2 * math.pi * core.CARRIER)
    c0 = c0_of(free_values)
    gm = transconductance(values)
    block_gain = gm / c0 * float(transfer.magnitude(Waveform(), core.CARRIER))
    settle, settled_current = start
    check_started(settled_current, values["supply"])
    common = common_mode_figures(free_values, loop_margins)
    return [
        ("gm_ms", gm * 1e3),
        ("gm_balance_pct", gm_balance_pct(values)),
        ("gm_flatness_db", flatness_db(values)),
        ("gout_us", gout * 1e6),
        ("cout_ff", cout * 1e15),
        ("gout600_us", max(value.real for value in y600) * 1e6),
        ("c0_pf", c0 * 1e12),
        ("leak_ns", leak_time(c0, gout, cout, tc) * 1e9),
        ("block_gain", block_gain),
        ("vcm_v", values["vcm_dc"]),
        ("current_ma", values["supply"] * 1e3),
        common[0],
        ("cm_inject_mv", inject[0] * 1e3),
        ("cm_inject_mv", inject[1] * 1e3),
        *common[1:],
        ("startup_us", settle * 1e6),
        *[("bleeder_held_ua", current * 1e6) for current in bleeders],
    ]


def measure(setup, source_dc=None):
    ports = block_ports(setup.netlist)
    array = read_array()
    values = held(setup, source_dc, ports)
    free_values = free(setup, ports, array)
    inject = injected(setup, ports)
    loop_margins = loops(setup, ports, array)
    start = startup(setup, ports)
    return figures(values, free_values, inject, loop_margins, start, Waveform().tc)


if __name__ == "__main__":
    sys.exit(core.main(BENCH, measure))
