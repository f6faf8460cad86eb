"""MIM array capacitance and area"""

import math
import os
import re
import statistics
import sys
from pathlib import Path

import klayout.db as kdb

from salve.cells import ARRAYS
from salve.characterize import chosen_corners, command_line
from salve.spice import (SpiceError, capacitors_between, corner_cards, model_cards, number, pdk_root, read_values,
                         run_ngspice, subcircuits)

FREQUENCY = 1e6
MISMATCH_SECTION = "tt_mm"
SAMPLES = 40
GLOBALS = Path("sky130A", "libs.tech", "combined", "continuous", "models_global.spice")
PARAMETERS = Path("sky130A", "libs.tech", "combined", "continuous", "parameters_cap_nom.spice")
KIT_VALUE = re.compile(r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\b", re.M)


def kit_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read the {what}: {error}") from None


def kit_mim(path=None):
    """(F per um2, width correction in um) of cap_mim_m3_1 at the nominal corner."""
    path = Path(path or pdk_root() / PARAMETERS)
    text = kit_text(path, "MIM parameters")
    found = dict(KIT_VALUE.findall(text))
    missing = [name for name in ("sw_cap_mim_ca", "sw_cap_mim_dw") if name not in found]
    if missing:
        raise SpiceError(f"{path} gives no nominal {' or '.join(missing)}")
    return float(found["sw_cap_mim_ca"]), float(found["sw_cap_mim_dw"]) * 1e6


def kit_constant(name, what, path=None):
    """A constant of the kit's models_global.spice, such as a matching constant; what names it in errors."""
    path = Path(path or pdk_root() / GLOBALS)
    text = kit_text(path, what)
    found = re.search(rf"(?im)^\+?\s*{re.escape(name)}\s*=\s*(\S+?)\s*(?:;.*)?$", text)
    try:
        return float(found[1])
    except (TypeError, ValueError):
        raise SpiceError(f"{path} gives no {name}" + (f" (read {found[1]!r})" if found else "")) from None


def kit_mim_mismatch(path=None):
    """The kit's area mismatch of cap_mim_m3_1, sw_mm_cmim, in um."""
    return kit_constant("sw_mm_cmim", "MIM mismatch", path)


def hand_capacitance(w, l, units, path=None):
    """The kit model's capacitance of units of w by l um at the nominal corner, in F."""
    area, dw = kit_mim(path)
    return units * area * (w + dw) * (l + dw)


def group_ports(cell):
    return {group: (f"{group}_top", f"{group}_bot") for group in ARRAYS[cell]["groups"]}


def mismatch(cell, netlist, samples, folder, seed=1):
    """[(sum of group units, ...) of each sample] from copies of the cell in one tt_mm run.

    Each copy draws its own unit mismatch, so one ngspice run gives every sample.
    """
    cells = read_cell(netlist, cell)
    ports = cells[cell][0][0]
    groups = group_ports(cell)
    lines = [f"* {cell} mismatch, {samples} samples", *model_cards(MISMATCH_SECTION), f".option seed={seed}",
             f'.include "{Path(netlist).resolve()}"']
    names = {}
    for sample in range(samples):
        lines.append(f"xs{sample} {' '.join(['0'] * len(ports))} {cell}")
        for group, plates in groups.items():
            units, _ = capacitors_between(cells, cell, plates, instance=f"xs{sample}")
            if not units:
                raise SpiceError(f"{cell}: no MIM unit lies between {' and '.join(plates)} in {netlist}")
            names[(sample, group)] = units
    lines += [".control", "op"]
    for (sample, group), units in names.items():
        for index, name in enumerate(units):
            lines += [f"let m_{sample}_{group}_{index} = {name}", f"print m_{sample}_{group}_{index}"]
    lines += [".endc", ".end", ""]
    labels = {f"m_{sample}_{group}_{index}": f"sample {sample}, unit {name}"
              for (sample, group), units in names.items() for index, name in enumerate(units)}
    values = read_values(run_ngspice(folder, "\n".join(lines), f"{cell} mismatch"), labels, f"{cell} mismatch")
    return [{group: sum(values[f"m_{sample}_{group}_{index}"] for index in range(len(names[(sample, group)])))
             for group in groups} for sample in range(samples)]


def hand_ratio_sigma(w, l, first, second, path=None):
    """Sigma of C(first units) / C(second units) - 1 from the kit's unit mismatch, at the nominal corner."""
    _, dw = kit_mim(path)
    unit = kit_mim_mismatch() / math.sqrt((w + dw) * (l + dw))
    return unit * math.sqrt(1 / first + 1 / second)


def ratio_spread(cell, samples):
    """(mean, sigma) of the unit-for-unit ratio of the first two groups, less one, over the samples."""
    groups = ARRAYS[cell]["groups"]
    first, second = list(groups)[:2]
    if len(samples) < 2:
        raise SpiceError(f"{cell}: {len(samples)} mismatch samples give no spread")
    ratios = [sample[first] / sample[second] * groups[second] / groups[first] - 1 for sample in samples]
    return statistics.mean(ratios), statistics.stdev(ratios)


def read_cell(netlist, cell):
    """The subcircuits of an extracted netlist that holds cell."""
    try:
        cells = subcircuits(Path(netlist).read_text(errors="replace"))
    except OSError as error:
        raise SpiceError(f"{cell}: cannot read {netlist}: {error.strerror}") from None
    if cell not in cells:
        raise SpiceError(f"{cell}: {netlist} holds no .subckt {cell}")
    return cells


def write_deck(cell, netlist, corner):
    """One .ac run per group: 1 V on its bottom plate, every other port at 0 V."""
    cells = read_cell(netlist, cell)
    ports = cells[cell][0][0]
    groups = group_ports(cell)
    lines = [f"* {cell} group capacitance at {corner.name}", *corner_cards(corner), f".temp {number(corner.temp)}",
             f'.include "{Path(netlist).resolve()}"', f"xdut {' '.join(ports)} {cell}"]
    for port in ports:
        lines.append(f"v_{port} {port} 0 dc 0 ac 0")
    units = {}
    for group, (top, bot) in groups.items():
        missing = [port for port in (top, bot) if port not in ports]
        if missing:
            raise SpiceError(f"{cell}: the netlist has no port {', '.join(missing)}")
        units[group], _ = capacitors_between(cells, cell, (top, bot))
        if not units[group]:
            raise SpiceError(f"{cell}: no MIM unit lies between {top} and {bot} in {netlist}")

    # Print the units as ngspice evaluates them, then the capacitance between the plates
    lines += [".control", "op"]
    for group, names in units.items():
        for index, name in enumerate(names):
            lines += [f"let u_{group}_{index} = {name}", f"print u_{group}_{index}"]
    for group, (top, bot) in groups.items():
        lines += [f"alter v_{bot} acmag = 1", f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}",
                  f"let c_{group} = imag(i(v_{top})) / {number(2 * math.pi * FREQUENCY)}",
                  f"print c_{group}", f"alter v_{bot} acmag = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), units


def measure(cell, netlist, corner, folder):
    """{group: (units, sum of the units, capacitance between the plates)} in F."""
    deck, units = write_deck(cell, netlist, corner)
    context = f"{cell} at {corner.name}"
    text = run_ngspice(folder, deck, context)
    labels = {}
    for group, names in units.items():
        labels[f"c_{group}"] = f"group {group} between the plates"
        labels.update({f"u_{group}_{index}": f"unit {name}" for index, name in enumerate(names)})
    values = read_values(text, labels, context)
    results = {}
    for group, names in units.items():
        total = sum(values[f"u_{group}_{index}"] for index in range(len(names)))
        results[group] = (len(names), total, values[f"c_{group}"])
    return results


def wiring(netlist, cell):
    """{(net, net): F} of the plain capacitors of the cell, between its own nets."""
    cells = read_cell(netlist, cell)
    pairs = {}
    for words in cells[cell][0][1]:
        if not words[0].startswith("c") or len(words) < 4:
            continue
        try:
            value = float(words[3])
        except ValueError:
            raise SpiceError(f"{cell}: capacitor {words[0]} has the value {words[3]!r}") from None
        key = tuple(sorted(word.split("__", 1)[0] for word in words[1:3]))
        pairs[key] = pairs.get(key, 0.0) + value
    return pairs


def area(gds, cell):
    """Width, height (um) and area (um2) of the cell's bounding box."""
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SpiceError(f"cannot read {gds}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise SpiceError(f"{gds} holds no cell {cell}")
    box = top.dbbox()
    return box.width(), box.height(), box.width() * box.height()


def report(results, wires, spreads, areas, corners, commit):
    lines = ["# MIM array characterisation", "",
             "| cell | corner | group | units | sum of units (pF) | between the plates (pF) | hand, tt (pF) |",
             "|---|---|---|---:|---:|---:|---:|"]
    for (cell, corner), groups in results.items():
        options = ARRAYS[cell]
        for group, (count, units, total) in groups.items():
            hand = hand_capacitance(options["w"], options["l"], options["groups"][group])
            lines.append(f"| {cell} | {corner.name} | {group} | {count} | {units * 1e12:.4f} | "
                         f"{total * 1e12:.4f} | {hand * 1e12:.4f} |")
    lines += ["", "Extracted wiring capacitance of each plate net at tt (fF):", "",
              "| cell | net | to its other plate | to the other groups | to dummy | to vss |",
              "|---|---|---:|---:|---:|---:|"]
    for cell, pairs in wires.items():
        groups = group_ports(cell)
        for group, plates in groups.items():
            for net in plates:
                other = plates[1] if net == plates[0] else plates[0]
                foreign = {port for name, ports in groups.items() if name != group for port in ports}

                def between(nets):
                    return sum(value for key, value in pairs.items() if net in key and set(key) - {net} <= nets
                               and len(set(key)) == 2) * 1e15

                lines.append(f"| {cell} | {net} | {between({other}):.1f} | {between(foreign):.1f} | "
                             f"{between({'dummy'}):.1f} | {between({'vss'}):.1f} |")
    lines += ["", f"Mismatch of the first two groups over {SAMPLES} samples of section {MISMATCH_SECTION} (seed 1), "
              f"unit for unit (%):", "",
              "| cell | groups | mean | sigma | sigma, hand formula |", "|---|---|---:|---:|---:|"]
    for cell, (mean, sigma) in spreads.items():
        options = ARRAYS[cell]
        first, second = list(options["groups"])[:2]
        hand = hand_ratio_sigma(options["w"], options["l"], options["groups"][first], options["groups"][second])
        lines.append(f"| {cell} | {first} / {second} | {100 * mean:+.4f} | {100 * sigma:.4f} | {100 * hand:.4f} |")
    lines += ["", "| cell | width (um) | height (um) | area (um2) |", "|---|---:|---:|---:|"]
    lines += [f"| {cell} | {w:.2f} | {h:.2f} | {a:.0f} |" for cell, (w, h, a) in areas.items()]
    lines += ["", f"Corners: {', '.join(corner.name for corner in corners)}. Commit {commit}. "
              f"The capacitance between the plates is the current into the top port at {FREQUENCY / 1e6:g} MHz "
              f"with 1 V on the bottom port and every other port at 0 V, so it holds the extracted wiring "
              f"capacitance between the two plates as well as the units."]
    return "\n".join(lines) + "\n"


def cpu_seconds():
    """CPU time of this process and of the ngspice runs it waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = command_line("mimarray", "capacitance of each group of the signed-off MIM arrays", ARRAYS,
                          "build/characterize/mimarray")
    parser.add_argument("--gds", default="build/gds", help="folder of the layouts")
    parser.add_argument("--commit", default="(not given)")
    args = parser.parse_args(argv)
    try:
        corners = chosen_corners(parser, args, ARRAYS)
        results, wires, spreads, areas = {}, {}, {}, {}
        for cell in args.cells:
            areas[cell] = area(Path(args.gds) / f"{cell}.gds", cell)
            wires[cell] = wiring(Path(args.netlist_dir) / f"{cell}.spice", cell)
            print(f"{cell}: {areas[cell][0]:.2f} x {areas[cell][1]:.2f} um = {areas[cell][2]:.0f} um2")
            for corner in corners:
                started = cpu_seconds()
                folder = Path(args.out) / cell / corner.name
                results[(cell, corner)] = measure(cell, Path(args.netlist_dir) / f"{cell}.spice", corner, folder)
                for group, (count, units, total) in results[(cell, corner)].items():
                    print(f"{cell} {corner.name} {group}: {count} units, {units * 1e12:.4f} pF, "
                          f"{total * 1e12:.4f} pF between the plates")
                print(f"{cell} {corner.name}: {cpu_seconds() - started:.2f} s of CPU")
            started = cpu_seconds()
            samples = mismatch(cell, Path(args.netlist_dir) / f"{cell}.spice", SAMPLES,
                               Path(args.out) / cell / "mismatch")
            spreads[cell] = ratio_spread(cell, samples)
            print(f"{cell} mismatch: mean {100 * spreads[cell][0]:+.4f}%, sigma {100 * spreads[cell][1]:.4f}% "
                  f"over {SAMPLES} samples, {cpu_seconds() - started:.2f} s of CPU")
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    out = Path(args.out) / "mimarray.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(results, wires, spreads, areas, corners, args.commit))
    print(f"report -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
