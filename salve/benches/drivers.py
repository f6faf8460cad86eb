"""Driver timing bench of cs_filter"""

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from salve.benches import core
from salve.spice import SpiceError, number, read_values, run_ngspice, subcircuits
from salve.waveform import BLOCK, INPUTS, PATHS

PHASES = tuple(INPUTS[path][sign] for path in PATHS for sign in ("plus", "minus"))
GATE = "gn"

# With a largest step of 5 ps the gaps of the schematic netlist at tt are within 0.2 ps of those at 2 ps (1 ps at 20 ps)
STEP = 1e-12
MAX_STEP = 5e-12


@dataclass(frozen=True)
class Transition:
    """One hand-over from the phase input off to the phase input on, with the ideal 50% times of both edges."""

    off: str
    on: str
    fall: float
    rise: float
    path: str
    within: bool


def commutators(netlist):
    """{phase input: [instance]} of cs_filter, from the instances whose en port is wired to a phase input."""
    core.block_ports(netlist)
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    found = {phase: [] for phase in PHASES}

    # Keep the instances whose en port is on a phase input
    for words in cells[core.BLOCK][0][1]:
        if not words[0].startswith("x"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        child, pins = positional[-1], positional[:-1]
        if child not in cells:
            continue
        ports, cards = cells[child][0]
        if "en" not in ports or len(ports) != len(pins):
            continue
        net = pins[ports.index("en")]
        if net not in found:
            continue
        if not any(GATE in card[1:] for card in cards):
            raise SpiceError(f"{core.BLOCK}: {words[0]} has its en port on {net}, but its cell {child} "
                             f"has no switch gate net {GATE}")
        found[net].append(words[0])

    idle = [phase for phase, names in found.items() if not names]
    if idle:
        raise SpiceError(f"{core.BLOCK}: {' and '.join(idle)} drives no commutator in {netlist} "
                         f"(no instance of a defined cell has its en port on it)")
    return found


def transitions(waveform, index):
    """The hand-overs of one cycle: window A(index), window B(index) and the first phase of A(index + 1)."""
    # List the phase pulses of the cycle in time order
    pulses = []
    for path, window, count in (("a", index, None), ("b", index, None), ("a", index + 1, 1)):
        names = INPUTS[path]
        begin = waveform.window_start(path, window)
        for start, end, sign in waveform.pulses()[:count]:
            name = names["plus"] if sign > 0 else names["minus"]
            pulses.append((name, path, begin + start + waveform.gap / 2, begin + end - waveform.gap / 2))

    # Pair each pulse with the next one
    out = []
    for (off, off_path, _, fall), (on, on_path, rise, _) in zip(pulses, pulses[1:]):
        out.append(Transition(off, on, fall, rise, on_path, off_path == on_path))
    return out


def crossing_name(signal, edge, number_of_transition):
    return f"{signal}_{edge}_{number_of_transition}"


def transition_gaps(cycle, crossings, members):
    """The gap of each transition: the first rising crossing of the phase turning on less the last
    falling crossing of the phase turning off, over the signals that members lists for each phase."""
    gaps = []
    for number_of_transition, transition in enumerate(cycle):
        falls = [crossings[crossing_name(signal, "fall", number_of_transition)] for signal in members[transition.off]]
        rises = [crossings[crossing_name(signal, "rise", number_of_transition)] for signal in members[transition.on]]
        gaps.append(min(rises) - max(falls))
    return gaps


def figures(cycle, gate_gaps, input_gaps):
    out = []
    for path in PATHS:
        within = [gap for transition, gap in zip(cycle, gate_gaps) if transition.within and transition.path == path]
        out.append(("gap_within_ps", min(within) * 1e12))
    out += [("gap_between_ps", gap * 1e12) for transition, gap in zip(cycle, gate_gaps) if not transition.within]
    out.append(("input_gap_ps", min(input_gaps) * 1e12))
    return out


def write_deck(setup, ports, waveform, cycle, members):
    """The deck and the labels of the crossings that it prints."""
    reach = waveform.tc / 4
    stop = max(transition.rise for transition in cycle) + 2 * reach
    signals = {signal: f"v(xdut.{signal}.{GATE})" for names in members.values() for signal in names}
    signals |= {phase: f"v({phase})" for phase in PHASES}
    lines = [
        f"* {core.BLOCK} driver timing bench, {len(cycle)} hand-overs from {cycle[0].fall * 1e9:.4g} ns",
        f'.include "{Path(setup.header).resolve()}"',
        f'.include "{Path(setup.netlist).resolve()}"',
        "",
        "* supplies and a quiet input",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vinp inp 0 {vdd/2}",
        "vinn inn 0 {vdd/2}",
        "",
        *core.control_sources(waveform, stop),
        "",
        *core.block_and_load(ports, core.LOAD),
        "",
        ".control",
        "save vdd " + " ".join(expression[2:-1] for expression in signals.values()),
        f"tran {number(STEP)} {number(stop)} 0 {number(MAX_STEP)}",
    ]
    lines += [f"let level_{signal} = {expression} / v(vdd)" for signal, expression in signals.items()]

    # Look for each crossing within a quarter of Tc of its ideal edge
    labels = {}
    for number_of_transition, transition in enumerate(cycle):
        edges = (("fall", transition.off, transition.fall), ("rise", transition.on, transition.rise))
        for edge, phase, moment in edges:
            for signal in members[phase] + [phase]:
                name = crossing_name(signal, edge, number_of_transition)
                lines.append(f"meas tran {name} when level_{signal}=0.5 {edge}=1 "
                             f"from={number(moment - reach)} to={number(moment + reach)}")
                labels[name] = f"the {edge} of {signals[signal]} near {moment * 1e9:.4g} ns"
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", labels


def measure(setup, waveform=None):
    waveform = waveform or BLOCK
    ports = core.block_ports(setup.netlist)
    members = commutators(setup.netlist)
    cycle = transitions(waveform, waveform.first_window("a", waveform.period))
    deck, labels = write_deck(setup, ports, waveform, cycle, members)

    # Run the cycle and read every crossing
    started = time.monotonic()
    count = sum(len(names) for names in members.values())
    print(f"drivers: {count} commutator gates on {setup.netlist}", file=sys.stderr, flush=True)
    text = run_ngspice(setup.folder, deck, "drivers", name="drivers")
    print(f"drivers: ngspice took {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
    crossings = read_values(text, labels, "drivers")

    # Take the gaps at the switch gates and at the inputs
    gate_gaps = transition_gaps(cycle, crossings, members)
    input_gaps = transition_gaps(cycle, crossings, {phase: [phase] for phase in PHASES})
    return figures(cycle, gate_gaps, input_gaps)


if __name__ == "__main__":
    sys.exit(core.main("drivers", measure))
