"""LNTA offset current and Gm imbalance over mismatch"""

import csv
import datetime
import math
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from salve.benches.lnta import PORTS
from salve.characterize import chosen_corners, command_line
from salve.characterize.matched import (MISMATCH_SECTION, SAMPLES, SEED, Readings, deck, device_sigma, kit_laws,
                                        say, spread, timed, transistor_card)
from salve.characterize.mimarray import cpu_seconds
from salve.spice import (SpiceError, card_words, corner_cards, model_cards, number, read_values, run_ngspice,
                         subcircuit, subcircuits)

CELL = "lnta"
TYPICAL = "tt"
FREQUENCY = 10e6
KIT = "sky130_fd_pr__"
SIDES = ("outp", "outn")
RATIO_LIMIT = 1.5


@dataclass(frozen=True)
class Term:
    name: str
    cell: str
    gate: str
    channel: tuple
    formula: bool = True


# Devices whose threshold moves the output currents at a held DC point
TERMS = (
    Term("pair M_a", "ccpair_p160", "ga", ("da", "s")),
    Term("pair M_b", "ccpair_p160", "gb", ("db", "s")),
    Term("bleeder out1", "mirror_nb", "in", ("out1", "rail")),
    Term("bleeder out2", "mirror_nb", "in", ("out2", "rail")),
    Term("sink out1", "mirror_ns", "in", ("out1", "rail")),
    Term("sink out2", "mirror_ns", "in", ("out2", "rail")),
    Term("CMFB sink on snp", "lnta", "cmfb", ("snp", "vss"), formula=False),
    Term("CMFB sink on snn", "lnta", "cmfb", ("snn", "vss"), formula=False),
)

# Figure: (name in the report, unit, scale from SI)
FIGURES = {
    "offset": ("output offset current", "uA", 1e6),
    "imbalance": ("Gm imbalance", "%", 1e2),
    "vcm": ("vcm", "V", 1.0),
    "supply": ("supply current", "mA", 1e3),
}


@dataclass(frozen=True)
class Design:
    path: Path
    includes: tuple
    devices: dict


# Netlist

def joined(cards):
    return [card_words(" ".join(words)) for words in cards]


def children(cards):
    """(instance, cell, pins) of every card that instances a cell outside the kit."""
    found = []
    for words in joined(cards):
        positional = [word for word in words if "=" not in word]
        if words[0][0] == "x" and not positional[-1].startswith(KIT):
            found.append((words[0], positional[-1], positional[1:-1]))
    return found


def transistors(cards, where):
    """[(Instance, drain, gate, source)] of the kit transistors among cards, with extracted net pieces joined."""
    found = []
    for words in joined(cards):
        positional = [word for word in words if "=" not in word]
        if words[0][0] != "x" or not positional[-1].startswith(KIT) or "fet" not in positional[-1]:
            continue
        instance, terminals = transistor_card(words, where)
        drain, gate, source, _ = (net.split("__", 1)[0] for net in terminals)
        found.append((instance, drain, gate, source))
    return found


def load(netlist_dir):
    """The lnta netlist, the netlists of the child cells it leaves out, and the devices of each term."""
    folder = Path(netlist_dir)
    path = folder / f"{CELL}.spice"
    ports, cards = subcircuit(path, CELL, f"{CELL} (every figure)")
    if ports != PORTS:
        raise SpiceError(f"{CELL}: .subckt {CELL} in {path} has ports '{' '.join(ports)}', "
                         f"expected '{' '.join(PORTS)}'")

    # Find every cell under lnta, in lnta.spice or else in its own netlist
    defined = subcircuits(path.read_text(errors="replace"))
    cells = {CELL: (path, cards)}
    pending = [cell for _, cell, _ in children(cards)]
    while pending:
        cell = pending.pop(0)
        if cell in cells:
            continue
        source = path if cell in defined else folder / f"{cell}.spice"
        _, cell_cards = subcircuit(source, cell, f"{cell}, a cell of {CELL}")
        cells[cell] = (source, cell_cards)
        pending += [child for _, child, _ in children(cell_cards)]
    includes = tuple(sorted({source for source, _ in cells.values()} - {path}))

    # Sort the transistors of each term by their gate and channel nets
    devices = {}
    for term in TERMS:
        if term.cell not in cells:
            raise SpiceError(f"{CELL}: {path} instances no {term.cell}, which holds the {term.name} device")
        prefix = ""
        if term.cell != CELL:
            names = [name for name, cell, _ in children(cards) if cell == term.cell]
            if len(names) != 1:
                raise SpiceError(f"{CELL}: {path} instances {term.cell} {len(names)} times, expected once")
            prefix = f"{names[0]}."
        source, cell_cards = cells[term.cell]
        found = [instance for instance, drain, gate, end in transistors(cell_cards, f"{term.cell} in {source}")
                 if gate == term.gate and {drain, end} == set(term.channel)]
        if not found:
            raise SpiceError(f"{CELL}: {term.cell} in {source} has no transistor with its gate on {term.gate} "
                             f"between {' and '.join(term.channel)} ({term.name})")
        devices[term.name] = (prefix, found)
    return Design(path, includes, devices)


# Benches

def bench(corner, copies):
    """Cards of the copies, each with its own supply meter and its outputs joined through two meters.

    The meters meet at a node with no DC path and an AC ground, so the CMFB sets the common
    mode as in the block, and each side's current is read at its own output.
    """
    half = number(corner.vdd / 2)
    circuit = [f"vdd vdd 0 {number(corner.vdd)}", f"vinp inp 0 dc {half} ac 0.5", f"vinn inn 0 dc {half} ac 0.5 180"]
    for copy in copies:
        circuit.append(f"vsupply_{copy} vdd vdd_{copy} 0")
        circuit += [f"vm_{copy}_{side} {side}_{copy} hold_{copy} 0" for side in SIDES]
        circuit.append(f"c_{copy} hold_{copy} 0 1")
        circuit.append(f"{copy} vdd_{copy} 0 inp inn outp_{copy} outn_{copy} vcm_{copy} {CELL}")
    return circuit


def read_dc(readings, copy):
    readings.add(f"offset_{copy}", f"i(vm_{copy}_outp) - i(vm_{copy}_outn)", f"offset current of {copy}")
    readings.add(f"cm_{copy}", f"v(vcm_{copy})", f"vcm of {copy}")
    readings.add(f"supply_{copy}", f"i(vsupply_{copy})", f"supply current of {copy}")


def read_ac(readings, copy):
    for side in SIDES:
        readings.add(f"gm{side[-1]}_{copy}", f"mag(i(vm_{copy}_{side}))", f"|I({side})| at 10 MHz of {copy}")


def read_devices(readings, design, copy):
    """{term: [(gm vector, id vector)]} of every instance of every term."""
    probes = {}
    for position, term in enumerate(TERMS):
        prefix, instances = design.devices[term.name]
        probes[term.name] = []
        for index, instance in enumerate(instances):
            device = f"@m.{copy}.{prefix}{instance.name}.m{instance.model}"
            probes[term.name].append(tuple(
                readings.add(f"{quantity}_{position}_{index}", f"{device}[{quantity}]", f"{quantity} of {term.name}")
                for quantity in ("gm", "id")))
    return probes


def sample_figures(values, copy, context):
    """Offset current, Gm imbalance, vcm and supply current of one copy from the printed values."""
    outp, outn = values[f"gmp_{copy}"], values[f"gmn_{copy}"]
    if outp <= 0 or outn <= 0:
        raise SpiceError(f"{context}, Gm imbalance of {copy}: |I(outp)| = {outp:g} A and |I(outn)| = {outn:g} A "
                         f"at {FREQUENCY / 1e6:g} MHz")
    return {"offset": values[f"offset_{copy}"], "imbalance": outp / outn - 1, "vcm": values[f"cm_{copy}"],
            "supply": values[f"supply_{copy}"]}


def simulate(design, corner, cards, copies, folder, title, devices=False):
    """{copy: figures} of the copies in one run, and the gm and Id of each term when devices is set."""
    context = f"{CELL}, {title}"

    # Print the DC figures and device probes after op, then the currents after ac
    readings = Readings()
    for copy in copies:
        read_dc(readings, copy)
    probes = read_devices(readings, design, copies[0]) if devices else {}
    control = ["op", *readings.lines, f"ac lin 1 {number(FREQUENCY)} {number(FREQUENCY)}"]
    before = len(readings.lines)
    for copy in copies:
        read_ac(readings, copy)
    control += readings.lines[before:]
    cards = [*cards, *(f'.include "{path.resolve()}"' for path in design.includes)]
    text = run_ngspice(folder, deck(f"{CELL} {title}", cards, corner, design.path, bench(corner, copies), readings,
                                    control), context, "deck")

    # Read the figures of every copy and sum each device over its instances
    values = read_values(text, readings.labels, context)
    figures = {copy: sample_figures(values, copy, context) for copy in copies}
    operating = {name: (sum(values[gm] for gm, _ in vectors), sum(abs(values[current]) for _, current in vectors))
                 for name, vectors in probes.items()}
    return figures, operating


def nominal(design, corner, folder):
    """Figures of one copy at the corner, and {term: (gm, Id)} of its devices."""
    figures, operating = simulate(design, corner, corner_cards(corner), ["xdut"], folder, f"nominal at {corner.name}",
                                  devices=True)
    return figures["xdut"], operating


def mismatch(design, corner, samples, folder, seed=SEED):
    """{copy: figures} of copies in one run of the mismatch section at the corner's supply and temperature."""
    copies = [f"xs{sample}" for sample in range(samples)]
    figures, _ = simulate(design, corner, [*model_cards(MISMATCH_SECTION), f".option seed={seed}"], copies, folder,
                          f"{MISMATCH_SECTION}, {samples} samples")
    return figures


# Statistics

def worst(values, expected):
    """Index of the value farthest from expected; the first of equals."""
    if not values:
        raise SpiceError("no samples to pick the worst from")
    return max(range(len(values)), key=lambda index: abs(values[index] - expected))


def summary(samples, reference):
    """{figure: (mean, sigma, worst copy, its value)}, worst counted from the nominal figures reference."""
    copies = list(samples)
    table = {}
    for figure in FIGURES:
        values = [samples[copy][figure] for copy in copies]
        mean, sigma = spread(values, f"{CELL} mismatch, {FIGURES[figure][0]}")
        index = worst(values, reference[figure])
        table[figure] = (mean, sigma, copies[index], values[index])
    return table


def formula(design, operating, laws):
    """{term: (gm, Id, sigma_vth, gm sigma_vth)} from the nominal operating point and the kit's law."""
    terms = {}
    for term in TERMS:
        _, instances = design.devices[term.name]
        models = {instance.model for instance in instances}
        if len(models) != 1:
            raise SpiceError(f"{CELL}, {term.name}: the device mixes the models {', '.join(sorted(models))}")
        gm, current = operating[term.name]
        sigma_vth = device_sigma(instances, laws[models.pop()])
        terms[term.name] = (gm, current, sigma_vth, gm * sigma_vth)
    return terms


def root_sum_square(terms, names):
    return math.sqrt(sum(terms[name][3] ** 2 for name in names))


def formula_sigma(terms, every=False):
    """The formula's sigma of the offset current, with the terms left out of it when every is set."""
    return root_sum_square(terms, [term.name for term in TERMS if every or term.formula])


def agrees(measured, formula_value):
    return 1 / RATIO_LIMIT <= measured / formula_value <= RATIO_LIMIT


def sigma_uncertainty(count):
    """Relative one-sigma uncertainty of a sigma taken from count samples."""
    return 1 / math.sqrt(2 * (count - 1))


def disagreement(measured, terms, count):
    """Sentences that explain a simulated sigma outside RATIO_LIMIT of the formula, or none."""
    hand = formula_sigma(terms)
    if agrees(measured, hand):
        return []
    found = [f"The simulated sigma lies outside a factor {RATIO_LIMIT:g} of the formula."]
    whole = formula_sigma(terms, every=True)
    reach = 2 * sigma_uncertainty(count)
    if agrees(measured, whole):
        found.append(f"With the terms left out of it the formula gives {1e6 * whole:.3f} uA, which is within "
                     f"that factor, so these terms explain the difference.")
    elif abs(measured / hand - 1) <= reach:
        found.append(f"A sigma from {count} samples can be {100 * reach:.0f}% off at two sigma, so the difference "
                     f"can come from the sample count alone. Run more samples before you read it as a fault.")
    else:
        found.append("Neither the terms left out nor the sample count explain the difference. Look for a device "
                     "of the formula that is out of saturation, or for a copy that settled at another operating "
                     "point, in the logs of the two runs.")
    return found


# Report

def markdown(design, corner, samples, reference, table, terms, cpu, commit, command, seed=SEED):
    count = len(samples)
    if design.includes:
        children = (f"The child cells that `{design.path.name}` does not define are read from "
                    + ", ".join(f"`{path}`" for path in design.includes) + ".")
    else:
        children = f"`{design.path.name}` defines every child cell itself."
    hand = formula_sigma(terms)
    lines = ["# LNTA mismatch", "",
             f"The LNTA (`.subckt {CELL}` in `{design.path}`) is simulated in ngspice as {count} copies in one run "
             f"of section {MISMATCH_SECTION} with seed {seed}, at the supply and temperature of corner {corner.name} "
             f"({corner.vdd:g} V, {corner.temp:g} C). Every copy draws its own mismatch and has its own supply meter. "
             "The outputs of a copy are joined through two meters that meet at a node with no DC path and an AC "
             "ground, so their difference is held at zero and the CMFB sets their common mode, and both inputs sit "
             f"at vdd/2 = {corner.vdd / 2:g} V. {children}", "",
             "The offset current is I(outp) - I(outn), where each current flows out of the LNTA into its meter "
             "at the DC point. The Gm imbalance is |I(outp)| / |I(outn)| - 1 at "
             f"{FREQUENCY / 1e6:g} MHz, with an ac input of +0.5 V on inp and -0.5 V on inn. The nominal column "
             f"gives one copy at {corner.name} without mismatch, and the worst sample is the one farthest from it. "
             "The formula is given for the offset current only.", "",
             "## Results", "",
             "| figure | unit | nominal | mean | sigma | sigma, formula | worst sample | worst value |",
             "|---|---|---:|---:|---:|---:|---|---:|"]
    for figure, (name, unit, scale) in FIGURES.items():
        mean, sigma, copy, value = table[figure]
        shown = f"{scale * hand:.3f}" if figure == "offset" else ""
        lines.append(f"| {name} | {unit} | {scale * reference[figure]:+.4f} | {scale * mean:+.4f} | "
                     f"{scale * sigma:.4f} | {shown} | {copy} | {scale * value:+.4f} |")

    # Formula and its operating point
    measured = table["offset"][1]
    left_out = " and ".join(term.name for term in TERMS if not term.formula)
    lines += ["", "## Formula of the offset current", "",
              "A threshold shift dVth of a device that carries output current moves that current by gm dVth. For "
              "independent devices the formula is", "",
              "    sigma(Ioff) = sqrt(sum over k of (gm_k sigma_vth,k)^2)", "",
              f"over {', '.join(term.name for term in TERMS if term.formula)}. The gm_k and Id_k come from an "
              f"operating point of the nominal netlist at {corner.name}, summed over the instances of the device. "
              "The sigma_vth,k is the kit's threshold mismatch of one instance in section "
              f"{MISMATCH_SECTION}, combined over the instances of the device in the netlist.", "",
              "| device | cell | instances | gm (mS) | Id (uA) | gm/Id (1/V) | sigma_vth (mV) | "
              "gm sigma_vth (uA) | in formula |", "|---|---|---|---:|---:|---:|---:|---:|---|"]
    for term in TERMS:
        prefix, instances = design.devices[term.name]
        gm, current, sigma_vth, term_sigma = terms[term.name]
        names = ", ".join(f"{prefix}{instance.name}" for instance in instances)
        lines.append(f"| {term.name} | {term.cell} | {names} | {1e3 * gm:.4f} | {1e6 * current:.2f} | "
                     f"{gm / current:.2f} | {1e3 * sigma_vth:.3f} | {1e6 * term_sigma:.3f} | "
                     f"{'yes' if term.formula else 'no'} |")
    lines += ["", f"The formula gives {1e6 * hand:.3f} uA against {1e6 * measured:.3f} uA over the samples, which "
              f"is {measured / hand:.2f} times the formula. A sigma taken from {count} samples is itself uncertain "
              f"by about {100 * sigma_uncertainty(count):.0f}% (one sigma).", "",
              "These terms are left out of the formula:", "",
              f"- The {left_out} carry output current as well. Added in quadrature they raise the formula to "
              f"{1e6 * formula_sigma(terms, every=True):.3f} uA.",
              "- The p and n cascodes pass on the current of their source node, so their threshold does not move "
              "the output current at DC to first order.",
              "- The mirror references, the CMFB sense pairs and diode, and the bias circuit move both sides "
              "together, which gives no offset to first order.",
              "- The resistor and MIM mismatch that the section draws as well moves vcm and the bias of both sides "
              "together, and the coupling network carries no DC current."]
    explained = disagreement(measured, terms, count)
    if explained:
        lines += ["", " ".join(explained)]
    multiplied = [instance for _, instances in design.devices.values() for instance in instances if instance.m > 1]
    if any(instance.mult != instance.m for instance in multiplied):
        lines += ["", "A netlist line with m > 1 draws one threshold shift for all its copies, as ngspice expands "
                  "it. The figures of such a netlist hold for a device whose fingers all move together, and a "
                  "netlist in which every finger draws its own shift gives less spread."]
    elif multiplied:
        lines += ["", "A netlist line with m > 1 draws one threshold shift for all its copies, and the kit divides "
                  "that shift by the square root of the line's mult. Every such line here has mult equal to m, so "
                  "it spreads like m fingers that draw their own shifts."]
    lines += ["", "## Run", "",
              f"The figures were written by `{command}` at commit {commit} on {datetime.date.today().isoformat()}. "
              f"The nominal run took {cpu['nominal']:.1f} s and the mismatch run {cpu['mismatch']:.1f} s of CPU."]
    return "\n".join(lines) + "\n"


def csv_rows(reference, samples, table, terms):
    hand = formula_sigma(terms)
    rows = []
    for figure, (_, unit, scale) in FIGURES.items():
        mean, sigma, copy, value = table[figure]
        rows += [[CELL, TYPICAL, "", figure, f"{scale * reference[figure]:.6g}", unit, ""],
                 [CELL, MISMATCH_SECTION, "", f"{figure}_mean", f"{scale * mean:.6g}", unit, ""],
                 [CELL, MISMATCH_SECTION, "", f"{figure}_sigma", f"{scale * sigma:.6g}", unit,
                  f"{scale * hand:.6g}" if figure == "offset" else ""],
                 [CELL, MISMATCH_SECTION, copy, f"{figure}_worst", f"{scale * value:.6g}", unit, ""]]
    for copy, figures in samples.items():
        rows += [[CELL, MISMATCH_SECTION, copy, figure, f"{scale * figures[figure]:.6g}", unit, ""]
                 for figure, (_, unit, scale) in FIGURES.items()]
    for name, (gm, current, sigma_vth, term_sigma) in terms.items():
        rows += [[CELL, TYPICAL, "", f"gm, {name}", f"{1e3 * gm:.6g}", "mS", ""],
                 [CELL, TYPICAL, "", f"id, {name}", f"{1e6 * current:.6g}", "uA", ""],
                 [CELL, MISMATCH_SECTION, "", f"sigma_vth, {name}", f"{1e3 * sigma_vth:.6g}", "mV", ""],
                 [CELL, MISMATCH_SECTION, "", f"offset term, {name}", f"{1e6 * term_sigma:.6g}", "uA", ""]]
    return rows


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "sample", "figure", "value", "unit", "formula"])
        writer.writerows(rows)


# Command

def run(netlist_dir, out, corner, commit="(not given)", command="", samples=SAMPLES, seed=SEED):
    """Every figure of the LNTA at corner and over samples copies; the report as markdown."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("mismatch.md", "mismatch.csv"):
        (out / name).unlink(missing_ok=True)

    # Read the netlists and the kit before any run
    design = load(netlist_dir)
    say(f"{CELL}: {design.path}, children from {', '.join(map(str, design.includes)) or design.path.name}, "
        + ", ".join(f"{name} {len(instances)}" for name, (_, instances) in design.devices.items()) + " instances")
    laws = kit_laws(sorted({instance.model for _, instances in design.devices.values() for instance in instances}))

    # Simulate the nominal copy, then the samples
    cpu = {}
    started = cpu_seconds()
    reference, operating = timed(f"{CELL} at {corner.name}", lambda: nominal(design, corner, out / "nominal"))
    cpu["nominal"] = cpu_seconds() - started
    say(f"{CELL} at {corner.name}: " + ", ".join(f"{FIGURES[figure][0]} {scale * reference[figure]:+.4f} {unit}"
                                                  for figure, (_, unit, scale) in FIGURES.items()))
    started = cpu_seconds()
    sampled = timed(f"{CELL}, mismatch over {samples} samples",
                    lambda: mismatch(design, corner, samples, out / "mismatch", seed))
    cpu["mismatch"] = cpu_seconds() - started

    # Take the statistics and the formula
    table = summary(sampled, reference)
    terms = formula(design, operating, laws)
    for figure, (name, unit, scale) in FIGURES.items():
        mean, sigma, copy, value = table[figure]
        say(f"{CELL} mismatch, {name}: mean {scale * mean:+.4f} {unit}, sigma {scale * sigma:.4f} {unit}, "
            f"worst {copy} at {scale * value:+.4f} {unit}")
    say(f"{CELL} offset current: formula {1e6 * formula_sigma(terms):.3f} uA, "
        f"{1e6 * formula_sigma(terms, every=True):.3f} uA with every term")

    report = markdown(design, corner, sampled, reference, table, terms, cpu, commit, command, seed)
    (out / "mismatch.md").write_text(report)
    write_csv(out / "mismatch.csv", csv_rows(reference, sampled, table, terms))
    return (reference, sampled, table, terms), report


def main(argv=None):
    parser = command_line(CELL, f"output offset current and Gm imbalance of the LNTA over {MISMATCH_SECTION} "
                          f"samples at {TYPICAL}", (CELL,), "build/characterize/lnta")
    parser.set_defaults(netlist_dir="build/spice")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--commit", default="(not given)")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "salve.characterize.lnta", *(sys.argv[1:] if argv is None else argv)])
    if args.samples < 2:
        parser.error(f"--samples {args.samples} gives no spread (at least 2)")
    if args.corners and args.corners != [TYPICAL]:
        parser.error(f"the mismatch runs at {TYPICAL} only")
    try:
        found = [corner for corner in chosen_corners(parser, args, (CELL,)) if corner.name == TYPICAL]
        if not found:
            raise SpiceError(f"{args.limits} has no corner {TYPICAL} for the mismatch run")
        _, report = run(args.netlist_dir, args.out, found[0], args.commit, command, args.samples)
    except SpiceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report, end="")
    print(f"wrote {Path(args.out) / 'mismatch.md'} and {Path(args.out) / 'mismatch.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
