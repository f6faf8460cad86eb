"""Bench harness of cs_filter"""

import math
import os
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from salve import transfer
from salve.spice import (SpiceError, capacitors_between, number, read_values, run_ngspice, subcircuit,
                         subcircuits)
from salve.waveform import INPUTS, PATHS, Waveform, WaveformError

BLOCK = "cs_filter"

# Nets of the block that the benches read, so its schematic must name them so
PORTS = ("vdd", "vss", "inp", "inn", "pha_p", "pha_n", "phb_p", "phb_n", "rsta", "rstb", "rda", "rdb", "outp", "outn")
PLATES = {"a": ("pa1", "pa2"), "b": ("pb1", "pb2")}
GATES = ("xlnta.gp", "xlnta.gn")
LNTA = "xdut.xlnta"

# Bleeders of the LNTA, whose current a held run must share with the free run within the band. The
# band allows for the held run's own DC state; a CMFB that rails leaves the bleeders off or doubled.
BLEEDERS = ("xbleed.xm_out1", "xbleed.xm_out2")
BLEEDER_DEVICE = "msky130_fd_pr__nfet_01v8"
BLEEDER_BAND = 0.01


LOAD = 100e-15
AMPLITUDE = 10e-3
CARRIER = 200e6
GM_FREQUENCY = 10e6
TONE_LEAD = 2e-9
TAIL = 5e-9
STEP = 1e-12
MAX_STEP = 20e-12

# Static controls of the Gm run: path A's plus phase and its readout closed
GM_HIGH = ("pha_p", "rda")


@dataclass(frozen=True)
class Tone:
    frequency: float
    start: float
    amplitude: float = AMPLITUDE


@dataclass(frozen=True)
class Run:
    """One transient. samples maps a label to the (path, window) read at its sample instant."""

    name: str
    tone: Tone | None
    samples: dict
    current: tuple | None = None


@dataclass
class Plan:
    runs: list
    waveform: Waveform = field(default_factory=Waveform)
    gm: bool = False
    load: float = LOAD

    @property
    def stop(self):
        last = max(self.waveform.sample_time(path, index) for run in self.runs for path, index in run.samples.values())
        return last + TAIL


@dataclass(frozen=True)
class Setup:
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        paths = {}
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            value = os.environ.get(key, "")
            if not value:
                raise SpiceError(f"{key} is not set; the bench runs under signoff or with its variables set")
            paths[key] = Path(value)
        for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not paths[key].is_file():
                raise SpiceError(f"{key} names {paths[key]}, which is not a file")
        return cls(paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"])


def cell_ports(netlist, cell, expected):
    """The port order of cell in a netlist, which must hold exactly the expected ports."""
    ports, _ = subcircuit(netlist, cell, cell)
    missing = [port for port in expected if port not in ports]
    extra = [port for port in ports if port not in expected]
    if missing or extra or len(set(ports)) != len(ports):
        raise SpiceError(f"{cell}: .subckt {cell} in {netlist} has ports '{' '.join(ports)}'; it lacks "
                         f"'{' '.join(missing) or 'none'}' and has extra '{' '.join(extra) or 'none'}'")
    return ports


def block_ports(netlist):
    """The port order of cs_filter in a netlist."""
    return cell_ports(netlist, BLOCK, PORTS)


def capacitors(netlist, path):
    """ngspice names of the C0 capacitors of a path, searched through the hierarchy.

    C0 is the MIM units between the path's plates. A netlist with no MIM unit there (the ideal
    netlist) gives its plain capacitors between the plates instead, so extracted wiring capacitance
    never counts where MIM units exist.
    """
    cells = subcircuits(Path(netlist).read_text(errors="replace"))
    block_ports(netlist)
    units, plain = capacitors_between(cells, BLOCK, PLATES[path])
    if not units and not plain:
        raise SpiceError(f"{BLOCK}: no capacitor of path {path.upper()} lies between "
                         f"{' and '.join(PLATES[path])} in {netlist}")
    return units or plain


def block_capacitors(netlist):
    """(ngspice names, path of each) of the C0 capacitors of both paths."""
    names, owners = [], []
    for path in PATHS:
        found = capacitors(netlist, path)
        names += found
        owners += [path] * len(found)
    return names, owners


def c0_of_paths(values, owners):
    """{path: C0} summed from the printed values c0_0, c0_1 and so on."""
    return {path: sum(values[f"c0_{index}"] for index, owner in enumerate(owners) if owner == path) for path in PATHS}


def input_levels(name, gm):
    """(high, low) of a control input as SPICE text, static in the Gm run."""
    if not gm:
        return "{vdd}", "0"
    if name in GM_HIGH:
        return "{vdd}", "{vdd*gm_mode}"
    return "{vdd*(1-gm_mode)}", "0"


def control_sources(waveform, stop, gm=False):
    """The PWL source of every control input of the block, static in the Gm run."""
    lines = ["* control inputs"]
    for path in PATHS:
        for name in INPUTS[path].values():
            high, low = input_levels(name, gm)
            lines.append(f"v{name} {name} 0 {waveform.pwl(name, stop, high, low)}")
    return lines


def block_and_load(ports, load):
    """The block as xdut, and its output load on each side."""
    lines = ["* block and output load", f"xdut {' '.join(ports)} {BLOCK}"]
    if load:
        lines += [f"cloadp outp 0 {number(load)}", f"cloadn outn 0 {number(load)}"]
    return lines


def tone_parameters(tone):
    if tone is None:
        return {"tone_amp": 0.0, "tone_freq": CARRIER, "tone_start": 0.0}
    return {"tone_amp": tone.amplitude, "tone_freq": tone.frequency, "tone_start": tone.start}


def write_deck(setup, ports, plan, capacitor_names=()):
    waveform = plan.waveform
    stop = plan.stop
    first = {"gm_mode": 1.0 if plan.gm else 0.0, **tone_parameters(plan.runs[0].tone)}
    lines = [
        f"* {BLOCK} bench, {len(plan.runs)} transients",
        f'.include "{Path(setup.header).resolve()}"',
        f'.include "{Path(setup.netlist).resolve()}"',
        ".param " + " ".join(f"{name}={number(value)}" for name, value in first.items()),
        "",
        "* supplies and input",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vinp inp 0 dc {vdd/2} ac 0.5 sin({vdd/2} {tone_amp/2} {tone_freq} {tone_start})",
        "vinn inn 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {-tone_amp/2} {tone_freq} {tone_start})",
        "",
        *control_sources(waveform, stop, plan.gm),
        "",
        *block_and_load(ports, plan.load),
    ]
    if plan.gm:
        lines += ["", "* Join the outputs for the Gm run alone, so that their difference is held and the CMFB",
                  "* sets their common mode; the join is 1 TOhm in the transients",
                  "vjoin outp join 0", "rjoin join outn {1e-3/(gm_mode+1e-15)}"]
    lines += ["", ".control"]
    if plan.gm:
        lines += gm_control(capacitor_names)
    for number_of_run, run in enumerate(plan.runs):
        if number_of_run or plan.gm:
            settings = {"gm_mode": 0.0, **tone_parameters(run.tone)}
            lines += [f"alterparam {name}={number(value)}" for name, value in settings.items()] + ["reset"]
        watched = plan.gm and number_of_run == 0
        saved = " ".join(bleeder_vector(LNTA, bleeder) for bleeder in BLEEDERS) if watched else ""
        lines += [f"save outp outn vvdd#branch {saved}".rstrip(),
                  f"tran {number(STEP)} {number(stop)} 0 {number(MAX_STEP)}",
                  "let vout = v(outp) - v(outn)"]
        if watched:
            lines += bleeder_range_lines(run.name, *free_window(plan))
        for label, (path, index) in run.samples.items():
            lines.append(f"meas tran {run.name}_{label} find vout at={number(waveform.sample_time(path, index))}")
        if run.current:
            begin, end = run.current
            lines.append(f"meas tran {run.name}_current avg i(vvdd) from={number(begin)} to={number(end)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bleeder_vector(instance, bleeder):
    return f"@m.{instance}.{bleeder}.{BLEEDER_DEVICE}[id]"


def bleeder_prints(instance, prefix):
    """Control lines that print the current of each bleeder at the operating point as prefix_0, prefix_1."""
    lines = []
    for index, bleeder in enumerate(BLEEDERS):
        lines += [f"let {prefix}_{index} = {bleeder_vector(instance, bleeder)}", f"print {prefix}_{index}"]
    return lines


def bleeder_range_lines(prefix, begin, end, instance=LNTA):
    """Control lines that measure the least and greatest current of each bleeder from begin to end."""
    window = f"from={number(begin)} to={number(end)}"
    lines = []
    for index, bleeder in enumerate(BLEEDERS):
        lines += [f"let {prefix}_bleed_{index} = {bleeder_vector(instance, bleeder)}",
                  f"meas tran {prefix}_bleed_{index}_low min {prefix}_bleed_{index} {window}",
                  f"meas tran {prefix}_bleed_{index}_high max {prefix}_bleed_{index} {window}"]
    return lines


def bleeder_range_labels(prefix):
    return {f"{prefix}_bleed_{index}_{end}": "the bleeder current of the free run"
            for index in range(len(BLEEDERS)) for end in ("low", "high")}


def bleeder_range(values, prefix):
    """{bleeder: (least, greatest)} of each bleeder's current over the free run."""
    return {index: (values[f"{prefix}_bleed_{index}_low"], values[f"{prefix}_bleed_{index}_high"])
            for index in range(len(BLEEDERS))}


def check_bleeders(held, ranges):
    """Refuse a held run whose bleeder current leaves the free run's range, widened by BLEEDER_BAND.

    held maps (what, bleeder index) to the current of that bleeder in the held run named what.
    """
    for (what, index), current in held.items():
        least, greatest = ranges[index]
        band = BLEEDER_BAND * max(abs(least), abs(greatest))
        if not least - band <= current <= greatest + band:
            raise SpiceError(f"{what}: bleeder {BLEEDERS[index]} carries {current * 1e6:.4g} uA, outside the "
                             f"{least * 1e6:.4g} uA to {greatest * 1e6:.4g} uA of the free run (with "
                             f"{BLEEDER_BAND:.0%} of margin), so the held run is not in the state that the block "
                             f"runs in")


def free_window(plan):
    """The last cycle before the last sample instant, over which the offset run is the free run."""
    last = plan.stop - TAIL
    return last - plan.waveform.period, last


def gm_control(capacitor_names):
    lines = ["op", *bleeder_prints(LNTA, "gm_bleed"), f"ac lin 1 {number(GM_FREQUENCY)} {number(GM_FREQUENCY)}"]
    lines += complex_prints("gm", {"vid": "v(inp)-v(inn)", "ip": "i(vjoin)", "in": "-i(vjoin)",
                                   "plate": f"v(xdut.{PLATES['a'][0]})-v(xdut.{PLATES['a'][1]})",
                                   "gate": f"v(xdut.{GATES[0]})-v(xdut.{GATES[1]})"})
    lines += [f"ac lin 1 {number(CARRIER)} {number(CARRIER)}"]
    lines += complex_prints("ref", {"vid": "v(inp)-v(inn)", "gate": f"v(xdut.{GATES[0]})-v(xdut.{GATES[1]})"})
    lines += capacitor_prints(capacitor_names)
    lines.append("destroy all")
    return lines


def capacitor_prints(capacitor_names):
    """Control lines that print each capacitor's value as ngspice evaluates it, as c0_0, c0_1 and so on."""
    lines = []
    for number_of_capacitor, name in enumerate(capacitor_names):
        lines += [f"let c0_{number_of_capacitor} = {name}", f"print c0_{number_of_capacitor}"]
    return lines


def complex_prints(prefix, vectors):
    lines = []
    for name, expression in vectors.items():
        lines += [f"let {prefix}_{name} = {expression}",
                  f"let {prefix}_{name}_re = real({prefix}_{name})",
                  f"let {prefix}_{name}_im = imag({prefix}_{name})",
                  f"print {prefix}_{name}_re {prefix}_{name}_im"]
    return lines


def two_phase_runs(waveform, frequencies, current_at=None):
    """An offset run and, for each frequency, a run from TONE_LEAD and one a quarter period later."""
    tones = []
    for frequency in frequencies:
        tones.append((Tone(frequency, TONE_LEAD), Tone(frequency, TONE_LEAD + 1 / (4 * frequency))))
    latest = max(tone.start for pair in tones for tone in pair)
    samples = {path: (path, waveform.first_window(path, latest + waveform.period)) for path in PATHS}
    cycle_end = waveform.window_start("a", samples["a"][1])
    runs = [Run("offset", None, samples)]
    for number_of_tone, (in_phase, quadrature) in enumerate(tones):
        current = (cycle_end - waveform.period, cycle_end) if in_phase.frequency == current_at else None
        runs.append(Run(f"tone{number_of_tone}_i", in_phase, samples, current))
        runs.append(Run(f"tone{number_of_tone}_q", quadrature, samples))
    return runs


def largest_sample_tone(waveform, frequency, earliest, paths=PATHS):
    """A tone that starts at or after earliest at the phase of the largest sample, and the windows that it gives.

    Returns (tone, {path: window}). Every window starts at least one cycle after the tone.
    """
    # A later start turns the sample's angle back by 2*pi*f per second, so wait until it is 90 degrees
    angle = float(transfer.sample_phase(waveform, frequency, waveform.window_start("a", 0), earliest))
    start = earliest + ((angle - math.pi / 2) % (2 * math.pi)) / (2 * math.pi * frequency)
    tone = Tone(frequency, start)
    windows = {path: waveform.first_window(path, start + waveform.period) for path in paths}
    for path, index in windows.items():
        angle = transfer.sample_phase(waveform, frequency, waveform.window_start(path, index), start)
        if math.sin(angle) < 1 - 1e-9:
            raise WaveformError(f"a tone of {frequency / 1e6:g} MHz cannot start at the phase of the largest sample "
                                f"of both paths, because the path delay is not a whole number of its periods")
    return tone, windows


def sample_labels(plan):
    return {f"{run.name}_{label}": f"the sample {label} of run {run.name}" for run in plan.runs for label in run.samples}


def gm_labels(capacitor_count, free_run):
    names = [f"gm_{name}_{part}" for name in ("vid", "ip", "in", "plate", "gate") for part in ("re", "im")]
    names += [f"ref_{name}_{part}" for name in ("vid", "gate") for part in ("re", "im")]
    labels = {name: "Gm at 10 MHz" for name in names}
    labels |= {f"gm_bleed_{index}": "the bleeder current of the Gm run" for index in range(len(BLEEDERS))}
    labels |= bleeder_range_labels(free_run)
    labels |= {f"c0_{index}": "C0" for index in range(capacitor_count)}
    return labels


def held_bleeders(values, free_run):
    """The bleeder currents of the Gm run, refused outside the range of the free run."""
    held = {("the Gm run", index): values[f"gm_bleed_{index}"] for index in range(len(BLEEDERS))}
    check_bleeders(held, bleeder_range(values, free_run))
    return list(held.values())


def transconductance(values, c0_a):
    """Gm in siemens from the static run of path A, with the current into C0 added back and the
    coupling network's high-pass factor divided out."""
    def pair(name):
        return complex(values[f"{name}_re"], values[f"{name}_im"])

    vid = pair("gm_vid")
    jwc = 2j * math.pi * GM_FREQUENCY * c0_a
    plus = pair("gm_ip") + jwc * pair("gm_plate")
    minus = pair("gm_in") - jwc * pair("gm_plate")
    raw = (plus - minus) / (2 * vid)
    high_pass = (pair("gm_gate") / vid) / (pair("ref_gate") / pair("ref_vid"))
    return abs(raw / high_pass)


def two_phase_samples(values, stem, path):
    """The in-phase and quadrature samples of a tone for one path, less the path's offset."""
    offset = values[f"offset_{path}"]
    return values[f"{stem}_i_{path}"] - offset, values[f"{stem}_q_{path}"] - offset


def two_phase_magnitude(in_phase, quadrature, amplitude):
    return math.hypot(in_phase, quadrature) / amplitude


def decibels(ratio):
    return 20 * math.log10(ratio)


def gain_error_db(magnitude, gm, c0, waveform):
    ideal = gm / c0 * float(transfer.magnitude(waveform, CARRIER))
    return decibels(magnitude / ideal)


def rejection_db(carrier_magnitude, magnitude):
    return decibels(carrier_magnitude / magnitude)


def mismatch_pct(sample_a, sample_b):
    return 100 * (sample_a / sample_b - 1)


def simulate(bench, setup, plan, capacitor_names=()):
    """Run the plan's deck in one ngspice process and return the values it printed."""
    ports = block_ports(setup.netlist)
    deck = write_deck(setup, ports, plan, capacitor_names)
    started = time.monotonic()
    print(f"{bench}: {len(plan.runs)} transients on {setup.netlist}", file=sys.stderr, flush=True)
    text = run_ngspice(setup.folder, deck, bench, name=bench)
    print(f"{bench}: ngspice took {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)
    labels = sample_labels(plan)
    if plan.gm:
        labels |= gm_labels(len(capacitor_names), plan.runs[0].name)
    labels |= {f"{run.name}_current": "the supply current" for run in plan.runs if run.current}
    return read_values(text, labels, bench)


def main(bench, measure):
    """Run a bench under signoff: print its figures as 'name = number', or fail with a message."""
    try:
        setup = Setup.from_environment()
        figures = measure(setup)
        for name, value in figures:
            if not math.isfinite(value):
                raise SpiceError(f"{bench}: {name} is {value}")
    except (SpiceError, ValueError, ZeroDivisionError) as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
