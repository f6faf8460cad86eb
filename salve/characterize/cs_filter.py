"""Leak of cs_filter against the H(f) model"""

import argparse
import csv
import datetime
import math
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from salve import transfer
from salve.benches import core, gain, rejection
from salve.characterize import chosen_corners
from salve.characterize.mimarray import cpu_seconds
from salve.characterize.response import corner_header
from salve.spice import LIMITS, SpiceError, number, read_corners, read_values, run_ngspice, subcircuit
from salve.waveform import INPUTS, PATHS

NETLIST = Path("build/spice/cs_filter.spice")
OUT = Path("build/characterize/cs_filter")
INSTANCE = "xdut"
SIDES = ("op", "on")
FREQUENCY = core.CARRIER
JOBS = 2
BENCHES = ("rejection", "gain", "admittance")


@dataclass(frozen=True)
class Nodes:
    """Differential-mode admittance per side of the LNTA output nodes, at FREQUENCY."""

    admittance: complex

    @property
    def gout(self):
        return self.admittance.real

    @property
    def cp(self):
        return self.admittance.imag / (2 * math.pi * FREQUENCY)


def say(text):
    print(text, file=sys.stderr, flush=True)


# Output nodes

def check_nets(netlist):
    """The port order of cs_filter, after making sure that its cards use the LNTA output nets."""
    ports = core.block_ports(netlist)
    _, cards = subcircuit(netlist, core.BLOCK, f"{core.BLOCK} output nodes")
    used = {net for words in cards for net in words[1:]}
    missing = [side for side in SIDES if side not in used]
    if missing:
        raise SpiceError(f"{core.BLOCK}: .subckt {core.BLOCK} in {netlist} has no net {' or '.join(missing)}, "
                         f"the LNTA outputs whose admittance sets the leak")
    return ports


def admittance_deck(header, netlist, ports):
    plus, minus = (f"{INSTANCE}.{side}" for side in SIDES)
    lines = [f"* {core.BLOCK} output nodes, every control input low",
             f'.include "{Path(header).resolve()}"',
             f'.include "{Path(netlist).resolve()}"',
             "",
             "* supplies and input",
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             "vinp inp 0 {vdd/2}",
             "vinn inn 0 {vdd/2}",
             "",
             "* control inputs, all commutators open"]
    lines += [f"v{name} {name} 0 0" for path in PATHS for name in INPUTS[path].values()]
    lines += ["",
              "* block, output load and equal and opposite currents into the LNTA outputs",
              f"{INSTANCE} {' '.join(ports)} {core.BLOCK}",
              f"cloadp outp 0 {number(core.LOAD)}",
              f"cloadn outn 0 {number(core.LOAD)}",
              f"iinjp 0 {plus} dc 0 ac 1",
              f"iinjn {minus} 0 dc 0 ac 1",
              "",
              ".control",
              "op",
              f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}",
              *core.complex_prints("y", {"dm": f"2 / (v({plus}) - v({minus}))"}),
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def read_admittance(text, context):
    values = read_values(text, {"y_dm_re": "gout", "y_dm_im": "Cp"}, context)
    return Nodes(complex(values["y_dm_re"], values["y_dm_im"]))


def output_nodes(header, netlist, folder):
    """Cp and gout of the LNTA outputs from one AC run with every commutator open."""
    context = f"{core.BLOCK} output nodes"
    deck = admittance_deck(header, netlist, check_nets(netlist))
    return read_admittance(run_ngspice(folder, deck, context, name="admittance"), context)


def leak_time(c0, cp, gout, tc):
    """tau = C0/(Cp/(Tc/2) + gout/2), with a negative conductance counted as zero."""
    if c0 <= 0:
        raise SpiceError(f"C0 = {c0:g} F is not a capacitance")
    if cp < 0:
        raise SpiceError(f"Cp = {cp:g} F of the LNTA outputs is negative, so the admittance reading is wrong")
    rate = (cp / (tc / 2) + max(gout, 0.0) / 2) / c0
    return 1 / rate if rate else math.inf


# Bench figures

def per_path(figures, names, bench):
    """{name: {path: value}} of figures that a bench gives once for each path, in the order of PATHS."""
    found = {name: [value for key, value in figures if key == name] for name in names}
    for name, values in found.items():
        if len(values) != len(PATHS):
            raise SpiceError(f"{core.BLOCK}, {bench} bench: {len(values)} values of {name}, "
                             f"expected one for each of the {len(PATHS)} paths")
    return {name: dict(zip(PATHS, values)) for name, values in found.items()}


def gain_figures(figures):
    """(Gm, {path: C0}, {path: gain in dB}) from what gain.measure returned."""
    gm = [value for key, value in figures if key == "gm_ms"]
    if len(gm) != 1:
        raise SpiceError(f"{core.BLOCK}, gain bench: {len(gm)} values of gm_ms, expected one")
    paths = per_path(figures, ("c0_pf", "gain_db"), "gain")
    c0 = {path: value * 1e-12 for path, value in paths["c0_pf"].items()}
    return gm[0] * 1e-3, c0, paths["gain_db"]


def rejection_name(frequency):
    return f"rejection_{frequency / 1e6:.0f}mhz_db"


def rejection_figures(figures):
    """{path: {offset: rejection in dB}} from what rejection.measure returned."""
    paths = per_path(figures, [rejection_name(frequency) for frequency in rejection.OFFSETS], "rejection")
    return {path: {frequency: paths[rejection_name(frequency)][path] for frequency in rejection.OFFSETS}
            for path in PATHS}


# Model

@dataclass(frozen=True)
class Row:
    corner: str
    path: str
    nodes: Nodes
    gm: float
    c0: float
    tau: float
    gain_db: float
    model_db: float
    leaky_db: float
    rejections: dict
    leaky_rejections: dict


def decibels(value):
    return 20 * math.log10(value)


def compare(corner, path, nodes, gm, c0, gain_db, rejections, gain_waveform, rejection_waveform):
    """One row of the report: the measured figures of a path and the model's, with and without the leak."""
    tau = leak_time(c0, nodes.cp, nodes.gout, gain_waveform.tc)
    model = gm / c0 * float(transfer.magnitude(gain_waveform, FREQUENCY))
    leaky = gm / c0 * float(transfer.magnitude(gain_waveform, FREQUENCY, tau))
    carrier = float(transfer.magnitude(rejection_waveform, FREQUENCY, tau))
    leaky_rejections = {frequency: decibels(carrier / float(transfer.magnitude(rejection_waveform, frequency, tau)))
                        for frequency in rejections}
    return Row(corner, path, nodes, gm, c0, tau, gain_db, decibels(model), decibels(leaky), dict(rejections),
               leaky_rejections)


# Runs

def corner_jobs(corner, netlist, out):
    """{bench: job} of one corner, each in its own folder under out/corner."""
    folder = Path(out) / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner_header(corner))
    return {
        "rejection": lambda: rejection.measure(core.Setup(header, netlist, folder / "rejection")),
        "gain": lambda: gain.measure(core.Setup(header, netlist, folder / "gain")),
        "admittance": lambda: output_nodes(header, netlist, folder / "admittance"),
    }


def simulate(corners, netlist, out, jobs=JOBS):
    """{(corner, bench): result} of every run, at most jobs of them at a time."""
    work = {}
    for corner in corners:
        for bench, job in corner_jobs(corner, netlist, out).items():
            work[(corner.name, bench)] = job

    def timed(key, job):
        started = time.monotonic()
        say(f"{key[0]}, {key[1]}: started")
        result = job()
        say(f"{key[0]}, {key[1]}: done in {time.monotonic() - started:.1f} s")
        return result

    results = {}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(timed, key, job): key for key, job in work.items()}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def rows_of(corners, results):
    gain_waveform = gain.plan().waveform
    rejection_waveform = rejection.plan().waveform
    rows = []
    for corner in corners:
        nodes = results[(corner.name, "admittance")]
        gm, c0, gain_db = gain_figures(results[(corner.name, "gain")])
        rejections = rejection_figures(results[(corner.name, "rejection")])
        for path in PATHS:
            rows.append(compare(corner.name, path, nodes, gm, c0[path], gain_db[path], rejections[path],
                                gain_waveform, rejection_waveform))
    return rows


# Report

def gap_note(waveform):
    if not waveform.gap:
        return ""
    return f", with ideal edges and without the benches' phase gap of {waveform.gap * 1e12:g} ps"


def markdown(rows, corners, netlist, commit, command, cpu):
    waveform = gain.plan().waveform
    offsets = sorted(rejection.OFFSETS)
    count, remainder = waveform.half_periods
    lines = ["# cs_filter leak against the H(f) model", "",
             f"The block's netlist `{netlist}` was simulated in ngspice at the corners "
             f"{', '.join(corner.name for corner in corners)}. Three decks were run at each corner.", "",
             f"- An AC run at {FREQUENCY / 1e6:g} MHz with every control input low, so all commutators are open "
             f"and the phases are static. Equal and opposite AC currents are injected into `{INSTANCE}.{SIDES[0]}` "
             f"and `{INSTANCE}.{SIDES[1]}`, and the differential-mode admittance per side is "
             f"Y = 2 I/(V({SIDES[0]}) - V({SIDES[1]})). Then gout = Re(Y) and Cp = Im(Y)/omega.",
             "- The `gain` bench, which gives Gm, the C0 of each path and the gain of each path at "
             f"{FREQUENCY / 1e6:g} MHz.",
             "- The `rejection` bench, which gives the gain of each path at 200 MHz over its gain at each offset "
             "frequency.", "",
             "The leak time constant of each path is tau = C0/(Cp/(Tc/2) + gout/2), with a negative gout counted "
             "as zero. The first term is the charge that each commutation moves through Cp, and the second is the "
             "output conductance of the two nodes in series across C0. The model's gain is Gm/C0·|H(200 MHz)|, and "
             "the leaky model's gain and rejections use H(f) with the window weighted by exp(-t/tau). Both are "
             f"taken for the benches' waveform (Tc = {waveform.tc * 1e9:g} ns, Ti = {waveform.ti * 1e9:g} ns, "
             f"D = {count}, remainder {remainder * 1e9:g} ns){gap_note(waveform)}. "
             "Every difference is the measured value less the model's, in dB.", "",
             "## Leak", "",
             "| corner | path | Cp (fF) | gout (uS) | C0 (pF) | tau (ns) |",
             "|---|---|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row.corner} | {row.path.upper()} | {row.nodes.cp * 1e15:.2f} | {row.nodes.gout * 1e6:.3f} | "
                     f"{row.c0 * 1e12:.4f} | {row.tau * 1e9:.0f} |")
    lines += ["", f"## Gain at {FREQUENCY / 1e6:g} MHz", "",
              "| corner | path | Gm (mS) | measured (dB) | model (dB) | leaky model (dB) | measured - model | "
              "measured - leaky model |",
              "|---|---|---:|---:|---:|---:|---:|---:|"]
    for row in rows:
        lines.append(f"| {row.corner} | {row.path.upper()} | {row.gm * 1e3:.4f} | {row.gain_db:.3f} | "
                     f"{row.model_db:.3f} | {row.leaky_db:.3f} | {row.gain_db - row.model_db:+.3f} | "
                     f"{row.gain_db - row.leaky_db:+.3f} |")
    heads = [f"{frequency / 1e6:g} MHz {what}" for frequency in offsets for what in ("measured", "leaky model",
                                                                                      "difference")]
    lines += ["", "## Rejection", "",
              "The model without a leak has a zero at every offset, so only the leaky model is compared.", "",
              "| corner | path | " + " | ".join(heads) + " |",
              "|---|---|" + "---:|" * len(heads)]
    for row in rows:
        cells = []
        for frequency in offsets:
            measured, model = row.rejections[frequency], row.leaky_rejections[frequency]
            cells += [f"{measured:.2f}", f"{model:.2f}", f"{measured - model:+.2f}"]
        lines.append(f"| {row.corner} | {row.path.upper()} | " + " | ".join(cells) + " |")
    lines += ["", "## Run", "",
              f"The figures were written by `{command}` at commit {commit} on {datetime.date.today().isoformat()}. "
              f"The runs took {cpu:.1f} s of CPU, counted over this process and its ngspice runs."]
    return "\n".join(lines) + "\n"


def write_csv(path, rows, commit):
    offsets = sorted({frequency for row in rows for frequency in row.rejections})
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        head = ["commit", "corner", "path", "cp_ff", "gout_us", "c0_pf", "tau_ns", "gm_ms", "gain_db",
                "model_gain_db", "leaky_gain_db", "gain_difference_db", "leaky_gain_difference_db"]
        for frequency in offsets:
            name = rejection_name(frequency)[:-3]
            head += [f"{name}_db", f"leaky_{name}_db", f"{name}_difference_db"]
        writer.writerow(head)
        for row in rows:
            line = [commit, row.corner, row.path, f"{row.nodes.cp * 1e15:.6g}", f"{row.nodes.gout * 1e6:.6g}",
                    f"{row.c0 * 1e12:.6g}", f"{row.tau * 1e9:.6g}", f"{row.gm * 1e3:.6g}", f"{row.gain_db:.6g}",
                    f"{row.model_db:.6g}", f"{row.leaky_db:.6g}", f"{row.gain_db - row.model_db:.6g}",
                    f"{row.gain_db - row.leaky_db:.6g}"]
            for frequency in offsets:
                measured, model = row.rejections[frequency], row.leaky_rejections[frequency]
                line += [f"{measured:.6g}", f"{model:.6g}", f"{measured - model:.6g}"]
            writer.writerow(line)


# Command

def run(netlist, corners, out, commit="(not given)", command="", jobs=JOBS):
    """Every row of the report at the corners; (rows, markdown)."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("cs_filter.md", "cs_filter.csv"):
        (out / name).unlink(missing_ok=True)

    # Check the netlist before any run
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SpiceError(f"{core.BLOCK}: no netlist at {netlist}")
    check_nets(netlist)
    for path in PATHS:
        core.capacitors(netlist, path)

    # Simulate every corner, then compare
    say(f"{core.BLOCK}: {len(corners)} corners of {len(BENCHES)} runs each on {netlist}, {jobs} at a time")
    started = cpu_seconds()
    results = simulate(corners, netlist, out, jobs)
    cpu = cpu_seconds() - started
    rows = rows_of(corners, results)
    for row in rows:
        say(f"{row.corner}, path {row.path.upper()}: tau {row.tau * 1e9:.0f} ns, gain {row.gain_db:.3f} dB against "
            f"{row.leaky_db:.3f} dB leaky, worst rejection {min(row.rejections.values()):.2f} dB measured")

    report = markdown(rows, corners, netlist, commit, command, cpu)
    (out / "cs_filter.md").write_text(report)
    write_csv(out / "cs_filter.csv", rows, commit)
    return rows, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m salve.characterize.cs_filter",
                                     description="Cp and gout of the LNTA outputs in cs_filter, and the block's "
                                                 "gain and rejection against the H(f) model with that leak")
    parser.add_argument("--netlist", default=str(NETLIST), help="netlist that holds .subckt cs_filter")
    parser.add_argument("--corners", nargs="+", metavar="CORNER", help="corner names (default: all)")
    parser.add_argument("--limits", default=str(LIMITS), help="file with the [[corner]] tables")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--commit", default="(not given)")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=range(1, JOBS + 1),
                        help=f"ngspice runs at a time (at most {JOBS})")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "salve.characterize.cs_filter", *(sys.argv[1:] if argv is None else argv)])
    try:
        corners = chosen_corners(parser, args, ())
        _, report = run(args.netlist, corners, args.out, args.commit, command, args.jobs)
    except (SpiceError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report, end="")
    print(f"wrote {Path(args.out) / 'cs_filter.md'} and {Path(args.out) / 'cs_filter.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
