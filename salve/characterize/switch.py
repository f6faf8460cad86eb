"""Switch on-resistance and gate edges"""

import csv
import math
import sys
import time
from pathlib import Path

from salve.characterize import command_line, run_command
from salve.spice import LIBRARY, SpiceError, model_cards, number, read_values, run_ngspice, subcircuit

CELLS = ("tgate_n2", "tgate_n5", "tgate_n25", "tgate_np")
PORTS = ("a", "b", "en", "vdd", "vss")
BOTH_GATES = ("tgate_np",)
RC_POINTS = (("tgate_n5", "tt"),)
MEAS_POINTS = (("tgate_np", "tt"),)
MEAS_AGREE = 1e-12

LOW_LEVEL = 0.5
HALF_SPAN = 5e-3
EDGE = 50e-12
EDGE_LOAD = 100e-15
FALL_START = 0.2e-9
LOW_TIME = 2e-9
RISE_START = FALL_START + EDGE + LOW_TIME
STOP = 4.5e-9
STEP = 1e-12
RC_LOAD = 1e-12
RC_FROM = 0.49
RC_TO = 0.5
RC_START = 0.2e-9
RC_EDGE = 1e-12

FIGURES = {
    "ron_0v5": ("Ron at 0.5 V", "ohm"),
    "ron_half_vdd": ("Ron at vdd/2", "ohm"),
    "delay_en_gn_rise": ("en to gn delay, en rising", "ps"),
    "delay_en_gn_fall": ("en to gn delay, en falling", "ps"),
    "skew_gp_gn_rise": ("gp minus gn skew, en rising", "ps"),
    "skew_gp_gn_fall": ("gp minus gn skew, en falling", "ps"),
    "ron_rc_0v5": ("Ron at 0.5 V from the RC time constant", "ohm"),
    "delay_en_gn_rise_meas": ("en to gn delay, en rising, by .meas", "ps"),
    "delay_en_gn_fall_meas": ("en to gn delay, en falling, by .meas", "ps"),
    "skew_gp_gn_rise_meas": ("gp minus gn skew, en rising, by .meas", "ps"),
    "skew_gp_gn_fall_meas": ("gp minus gn skew, en falling, by .meas", "ps"),
}

# the same edges measured by ngspice itself, against the edge code here
MEASURED = {
    "delay_en_gn_rise": ("d_rise", "v(en)", "rise", "v(xedge.gn)", "rise"),
    "delay_en_gn_fall": ("d_fall", "v(en)", "fall", "v(xedge.gn)", "fall"),
    "skew_gp_gn_rise": ("s_rise", "v(xedge.gn)", "rise", "v(xedge.gp)", "fall"),
    "skew_gp_gn_fall": ("s_fall", "v(xedge.gn)", "fall", "v(xedge.gp)", "rise"),
}


def check_netlist(path, cell):
    where = f"{cell} (every corner and figure)"
    ports, _ = subcircuit(path, cell, where)
    if ports != PORTS:
        raise SpiceError(f"{where}: .subckt {cell} in {path} has ports '{' '.join(ports)}', "
                         f"expected '{' '.join(PORTS)}'")
    return Path(path)


def write_deck(cell, corner, netlist, both_gates, with_rc, with_meas=False):
    vdd = corner.vdd
    half = vdd / 2
    probes = ["v(en)", "v(xedge.gn)", "v(xedge.gp)"] if both_gates else ["v(en)", "v(xedge.gn)"]
    lines = [
        f"* {cell} switch bench at {corner}",
        "",
        # ngspice reads the files of every section of sky130.lib.spice on a .lib card (about 9 s a run),
        # so the one section this corner needs is written out.
        f"* models: section {corner.process} of $PDK_ROOT/{LIBRARY.as_posix()}",
        *model_cards(corner.process),
        f'.include "{Path(netlist).resolve()}"',
        f".temp {corner.temp:g}",
        "",
        "* supplies",
        f"vdd vdd 0 {number(vdd)}",
        "vss vss 0 0",
        f"von en_on 0 {number(vdd)}",
        "",
        "* switch on, signal at 0.5 V and at vdd/2",
        f"va_low a_low 0 {number(LOW_LEVEL + HALF_SPAN)}",
        f"vb_low b_low 0 {number(LOW_LEVEL - HALF_SPAN)}",
        f"xlow a_low b_low en_on vdd vss {cell}",
        f"va_mid a_mid 0 {number(half + HALF_SPAN)}",
        f"vb_mid b_mid 0 {number(half - HALF_SPAN)}",
        f"xmid a_mid b_mid en_on vdd vss {cell}",
        "",
        # Start with en high so that the operating point charges b to 0.5 V through the switch.
        "* enable edges with b loaded, falling first",
        f"ven en 0 pulse({number(vdd)} 0 {number(FALL_START)} {number(EDGE)} {number(EDGE)} "
        f"{number(LOW_TIME)} {number(2 * STOP)})",
        f"va_edge a_edge 0 {number(LOW_LEVEL)}",
        f"cb_edge b_edge 0 {number(EDGE_LOAD)}",
        f"xedge a_edge b_edge en vdd vss {cell}",
    ]
    if with_rc:
        target = RC_FROM + (RC_TO - RC_FROM) * (1 - math.exp(-1))
        lines += [
            "",
            "* small step into 1 pF",
            f"va_rc a_rc 0 pwl(0 {number(RC_FROM)} {number(RC_START)} {number(RC_FROM)} "
            f"{number(RC_START + RC_EDGE)} {number(RC_TO)})",
            f"cb_rc b_rc 0 {number(RC_LOAD)}",
            f"xrc a_rc b_rc en_on vdd vss {cell}",
            f".meas tran tau_rc trig v(a_rc) val={number((RC_FROM + RC_TO) / 2)} rise=1 "
            f"targ v(b_rc) val={number(target)} rise=1",
        ]
    if with_meas:
        lines += ["", "* edges measured by ngspice, to check the edge code"]
        for name, (label, trig, trig_way, targ, targ_way) in MEASURED.items():
            if name.startswith("skew") and not both_gates:
                continue
            lines.append(f".meas tran {label} trig {trig} val={number(half)} {trig_way}=1 "
                         f"targ {targ} val={number(half)} {targ_way}=1")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let i_low = -i(va_low)",
        "let i_mid = -i(va_mid)",
        "print i_low i_mid",
        f"tran {number(STEP)} {number(STOP)} 0 {number(STEP)}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata edges.txt {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", probes


def read_waves(path, probes, context):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{context}, gate edges: ngspice wrote no {path.name}")
    rows = path.read_text().splitlines()
    header = rows[0].split() if rows else []
    expected = ["time", *probes]
    if [name.lower() for name in header] != expected:
        raise SpiceError(f"{context}, gate edges: {path} starts with {' '.join(header) or 'nothing'}, "
                         f"expected {' '.join(expected)}")
    columns = [[] for _ in expected]
    for line_number, row in enumerate(rows[1:], start=2):
        words = row.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(expected) or not all(map(math.isfinite, values)):
            raise SpiceError(f"{context}, gate edges: line {line_number} of {path} "
                                    f"is not {len(expected)} numbers")
        for column, value in zip(columns, values):
            column.append(value)
    times = columns[0]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"{context}, gate edges: {path} holds no increasing time axis")
    return dict(zip(expected, columns))


def crossing(times, wave, level, direction, after=0.0):
    """Time at which wave first passes level in direction ("rise" or "fall") after a given time."""
    sign = {"rise": 1, "fall": -1}[direction]
    for index in range(1, len(times)):
        if times[index] < after:
            continue
        before = sign * (wave[index - 1] - level)
        now = sign * (wave[index] - level)
        if before < 0 <= now:
            share = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1])
    raise ValueError(f"never {direction}s through {level:g} V after {after * 1e9:g} ns")


def gate_skew(times, gn, gp, level, edge, after=0.0):
    """t(gp) - t(gn) at level, for en rising (gn rises, gp falls) or falling."""
    gn_way, gp_way = ("rise", "fall") if edge == "rise" else ("fall", "rise")
    return crossing(times, gp, level, gp_way, after) - crossing(times, gn, level, gn_way, after)


def edge_figures(waves, vdd, both_gates, context):
    times = waves["time"]
    level = vdd / 2
    figures = {}
    for edge, start in (("fall", FALL_START), ("rise", RISE_START)):
        name = f"delay_en_gn_{edge}"
        try:
            en_time = crossing(times, waves["v(en)"], level, edge, start)
            delay = crossing(times, waves["v(xedge.gn)"], level, edge, start) - en_time
        except ValueError as error:
            raise SpiceError(f"{context}, {FIGURES[name][0]}: {error}") from None
        if delay <= 0:
            raise SpiceError(f"{context}, {FIGURES[name][0]}: gn crossed {delay * 1e12:.1f} ps after en")
        figures[name] = delay * 1e12
        if both_gates:
            name = f"skew_gp_gn_{edge}"
            try:
                skew = gate_skew(times, waves["v(xedge.gn)"], waves["v(xedge.gp)"], level, edge, start)
            except ValueError as error:
                raise SpiceError(f"{context}, {FIGURES[name][0]}: {error}") from None
            figures[name] = skew * 1e12
    return figures


def characterize(cell, corner, netlist, folder):
    context = f"{cell} at {corner.name}"
    both_gates = cell in BOTH_GATES
    with_rc = (cell, corner.name) in RC_POINTS
    with_meas = (cell, corner.name) in MEAS_POINTS
    try:
        deck, probes = write_deck(cell, corner, netlist, both_gates, with_rc, with_meas)
    except SpiceError as error:
        raise SpiceError(f"{context}, every figure: {error}") from None
    text = run_ngspice(folder, deck, context, "switch", outputs=("edges.txt",))

    # Read the DC currents
    labels = {"i_low": FIGURES["ron_0v5"][0], "i_mid": FIGURES["ron_half_vdd"][0]}
    if with_rc:
        labels["tau_rc"] = FIGURES["ron_rc_0v5"][0]
    if with_meas:
        for name, (label, *_) in MEASURED.items():
            if name.startswith("delay") or both_gates:
                labels[label] = FIGURES[name][0] + " by .meas"
    values = read_values(text, labels, context)
    figures = {}
    for name, current in (("ron_0v5", values["i_low"]), ("ron_half_vdd", values["i_mid"])):
        if current <= 0:
            raise SpiceError(f"{context}, {FIGURES[name][0]}: the current from a to b is {current:g} A")
        figures[name] = 2 * HALF_SPAN / current

    # Read the edges
    waves = read_waves(Path(folder) / "edges.txt", probes, context)
    figures.update(edge_figures(waves, corner.vdd, both_gates, context))

    # Hold the edge code against ngspice's own measure
    if with_meas:
        for name, (label, *_) in MEASURED.items():
            if label not in values:
                continue
            figures[name + "_meas"] = values[label] * 1e12
            check_agreement(figures[name], figures[name + "_meas"], f"{context}, {FIGURES[name][0]}")

    # Convert the time constant
    if with_rc:
        if values["tau_rc"] <= 0:
            raise SpiceError(f"{context}, {FIGURES['ron_rc_0v5'][0]}: tau = {values['tau_rc']:g} s")
        figures["ron_rc_0v5"] = values["tau_rc"] / RC_LOAD
    return figures


def check_agreement(own_ps, meas_ps, where):
    """Refuse an edge figure that ngspice's .meas of the same run does not confirm."""
    if abs(own_ps - meas_ps) > MEAS_AGREE * 1e12:
        raise SpiceError(f"{where}: {own_ps:.2f} ps from the waveform but {meas_ps:.2f} ps from .meas")


def notes(corner):
    return {
        "ron_0v5": f"a at {LOW_LEVEL + HALF_SPAN:g} V, b at {LOW_LEVEL - HALF_SPAN:g} V, en high",
        "ron_half_vdd": f"a at {corner.vdd / 2 + HALF_SPAN:g} V, b at {corner.vdd / 2 - HALF_SPAN:g} V, en high",
        "delay_en_gn_rise": "50% to 50%, en a 50 ps edge, 100 fF on b",
        "delay_en_gn_fall": "50% to 50%, en a 50 ps edge, 100 fF on b",
        "skew_gp_gn_rise": "t(gp) - t(gn) at vdd/2",
        "skew_gp_gn_fall": "t(gp) - t(gn) at vdd/2",
        "ron_rc_0v5": "tau at 63% of a 0.49 V to 0.5 V step over 1 pF; the extracted capacitance on b "
                      "adds to the 1 pF and is not subtracted",
        **{name + "_meas": "ngspice .meas trig/targ on the same run" for name in MEASURED},
    }


def write_csv(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "process", "vdd", "temp", "figure", "value", "unit", "note"])
        for (cell, corner), figures in results.items():
            for name in [name for name in FIGURES if name in figures]:
                writer.writerow([cell, corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}",
                                 name, f"{figures[name]:.6g}", FIGURES[name][1], notes(corner)[name]])


def markdown(results, corners, netlist_dir):
    def shown(figures, name):
        if name not in figures:
            return "n/a"
        return f"{figures[name]:.0f}" if FIGURES[name][1] == "ohm" else f"{figures[name]:.1f}"

    columns = ["ron_0v5", "ron_half_vdd", "delay_en_gn_rise", "delay_en_gn_fall", "skew_gp_gn_rise", "skew_gp_gn_fall"]
    heads = ["Ron 0.5 V (ohm)", "Ron vdd/2 (ohm)", "en to gn, rise (ps)", "en to gn, fall (ps)",
             "gp - gn, rise (ps)", "gp - gn, fall (ps)"]
    lines = ["# Switch characterisation", "",
             "| cell | corner | " + " | ".join(heads) + " |",
             "|---|---|" + "---:|" * len(heads)]
    for (cell, corner), figures in results.items():
        lines.append(f"| {cell} | {corner.name} | " + " | ".join(shown(figures, name) for name in columns) + " |")

    lines += ["", f"The netlists are read from {netlist_dir}. Ron is 10 mV over the DC current with en high, "
              f"a at V + 5 mV and b at V - 5 mV. The delays run from en to gn, both at vdd/2, with en a 50 ps "
              f"edge and 100 fF on b. The skew is t(gp) - t(gn) at vdd/2, so a positive value means that the p "
              f"gate moves after the n gate. Only tgate_np has a p gate."]
    passive = [corner.name for corner in corners if (corner.res, corner.cap) != ("typ", "typ")]
    if passive:
        lines += ["", f"The res and cap settings of {', '.join(passive)} are not applied. The switch contains "
                  f"only MOS devices, and the kit's process sections load nominal resistors and capacitors."]

    lines += ["", "| corner | process | vdd (V) | vdd/2 (V) | temp (C) |", "|---|---|---:|---:|---:|"]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.vdd / 2:g} | {corner.temp:g} |"
              for corner in corners]

    checks = [(cell, corner, figures) for (cell, corner), figures in results.items() if "ron_rc_0v5" in figures]
    if checks:
        lines += ["", "## Ron cross-check", "",
                  "| cell | corner | signal (V) | Ron DC (ohm) | Ron RC (ohm) | difference (%) |",
                  "|---|---|---:|---:|---:|---:|"]
        for cell, corner, figures in checks:
            direct, timed = figures["ron_0v5"], figures["ron_rc_0v5"]
            lines.append(f"| {cell} | {corner.name} | {LOW_LEVEL:g} | {direct:.1f} | {timed:.1f} | "
                         f"{100 * (timed - direct) / direct:+.1f} |")
        lines += ["", "The RC value is tau over 1 pF, with tau taken at 63% of a 0.49 V to 0.5 V step on a. "
                  "The extracted capacitance on b adds to the 1 pF and is not subtracted."]

    edges = [(cell, corner, figures) for (cell, corner), figures in results.items()
             if any(name + "_meas" in figures for name in MEASURED)]
    if edges:
        lines += ["", "## Edge cross-check", "",
                  "| cell | corner | figure | edge code (ps) | .meas (ps) |", "|---|---|---|---:|---:|"]
        for cell, corner, figures in edges:
            for name in MEASURED:
                if name + "_meas" in figures:
                    lines.append(f"| {cell} | {corner.name} | {name} | {figures[name]:.2f} | "
                                 f"{figures[name + '_meas']:.2f} |")
        lines += ["", "The same transient is measured twice, by the edge code of this script and by ngspice's "
                  f".meas, and the run fails if they differ by more than {MEAS_AGREE * 1e12:g} ps."]
    return "\n".join(lines) + "\n"


def run(cells, corners, netlist_dir, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("switch.md", "switch.csv"):
        (out / name).unlink(missing_ok=True)

    # Check every netlist before any run
    netlists = {cell: check_netlist(Path(netlist_dir) / f"{cell}.spice", cell) for cell in cells}

    # Simulate one cell and corner at a time
    results = {}
    for cell in cells:
        for corner in corners:
            started = time.monotonic()
            print(f"{cell} at {corner.name}: simulating", file=sys.stderr, flush=True)
            results[(cell, corner)] = characterize(cell, corner, netlists[cell], out / cell / corner.name)
            print(f"{cell} at {corner.name}: done in {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)

    # Write the table and the CSV
    table = markdown(results, corners, netlist_dir)
    (out / "switch.md").write_text(table)
    write_csv(out / "switch.csv", results)
    return results, table


def main(argv=None):
    parser = command_line("switch", "measure Ron and gate edges of the tgate cells at every corner",
                          CELLS, "build/characterize/switch")
    return run_command(parser, argv, CELLS, run)


if __name__ == "__main__":
    sys.exit(main())
