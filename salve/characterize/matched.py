"""Current mirror ratio and input pair offset"""

import ast
import csv
import datetime
import math
import re
import shlex
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from salve.characterize import command_line, run_command
from salve.characterize.mimarray import cpu_seconds, kit_constant, kit_text
from salve.characterize.resistor import kit_subcircuit
from salve.spice import (SpiceError, card_words, corner_cards, model_cards, number, pdk_root, read_corners,
                         read_values, run_ngspice, subcircuit)

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
FETS = Path("sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
MISMATCH_SECTION = "tt_mm"
SAMPLES = 40
SEED = 1

RATIO_LIMIT = 0.02
SATURATION_MARGIN = 0.05
CURRENT_STEP = 1.01
CASCODE_DROP = 0.35
PAIR_CURRENT = 0.22e-3
DRAIN_DROP = 0.5
BIAS_STEP = 0.005
OFFSET_SPAN = 0.03
OFFSET_STEP = 0.002
BALANCE = 1e-3

# KLU, because the copies of an extracted cell make a large sparse matrix
SOLVER = ".option klu"


@dataclass(frozen=True)
class Device:
    model: str
    gate: str
    channel: tuple
    body: str
    w: float
    l: float
    fingers: int

    def __str__(self):
        return f"{self.model.split('__')[-1]} with its gate on {self.gate} between {' and '.join(self.channel)}"


@dataclass(frozen=True)
class Mirror:
    ports: tuple
    ratio: int
    reference: float
    rail: str
    devices: dict
    internal: tuple = ()


@dataclass(frozen=True)
class Pair:
    ports: tuple
    devices: dict


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    w: float
    l: float
    m: float
    mult: float


MIRRORS = {
    "mirror_n2": Mirror(("in", "out1", "out2", "rail"), 2, 20e-6, "vss", {
        "ref": Device(NFET, "in", ("in", "rail"), "rail", 2.0, 1.0, 4),
        "out1": Device(NFET, "in", ("out1", "rail"), "rail", 2.0, 1.0, 8),
        "out2": Device(NFET, "in", ("out2", "rail"), "rail", 2.0, 1.0, 8),
    }),
    "mirror_nb": Mirror(("in", "out1", "out2", "rail"), 8, 35e-6, "vss", {
        "ref": Device(NFET, "in", ("in", "rail"), "rail", 2.0, 2.0, 2),
        "out1": Device(NFET, "in", ("out1", "rail"), "rail", 2.0, 2.0, 16),
        "out2": Device(NFET, "in", ("out2", "rail"), "rail", 2.0, 2.0, 16),
    }),
    "mirror_ns": Mirror(("in", "out1", "out2", "rail"), 3, 13e-6, "vss", {
        "ref": Device(NFET, "in", ("in", "rail"), "rail", 2.0, 1.0, 4),
        "out1": Device(NFET, "in", ("out1", "rail"), "rail", 2.0, 1.0, 12),
        "out2": Device(NFET, "in", ("out2", "rail"), "rail", 2.0, 1.0, 12),
    }),
    "mirror_pcas": Mirror(("in", "out1", "out2", "cas", "rail"), 1, 10e-6, "vdd", {
        "ref": Device(PFET, "in", ("nin", "rail"), "rail", 2.0, 1.0, 4),
        "out1": Device(PFET, "in", ("nout1", "rail"), "rail", 2.0, 1.0, 4),
        "out2": Device(PFET, "in", ("nout2", "rail"), "rail", 2.0, 1.0, 4),
        "ref cascode": Device(PFET, "cas", ("in", "nin"), "rail", 2.0, 0.5, 4),
        "out1 cascode": Device(PFET, "cas", ("out1", "nout1"), "rail", 2.0, 0.5, 4),
        "out2 cascode": Device(PFET, "cas", ("out2", "nout2"), "rail", 2.0, 0.5, 4),
    }, internal=("nin", "nout1", "nout2")),
}
PAIRS = {
    "ccpair_p160": Pair(("da", "db", "ga", "gb", "s", "body"), {
        "M_a": Device(PFET, "ga", ("da", "s"), "body", 5.0, 0.5, 32),
        "M_b": Device(PFET, "gb", ("db", "s"), "body", 5.0, 0.5, 32),
    }),
}
DESIGNS = {**MIRRORS, **PAIRS}
CELLS = tuple(DESIGNS)
OUTPUTS = ("out1", "out2")


# Netlist

def _parameters(words, where):
    """The numeric parameters of a card, leaving out the quoted expressions that ngspice evaluates (ad='...')."""
    values = {}
    for word in words:
        key, value = word.split("=", 1)
        if value[:1] in ("'", '"', "{"):
            continue
        try:
            values[key] = float(value)
        except ValueError:
            raise SpiceError(f"{where}: cannot read {key}={value}") from None
    return values


def transistor_card(words, where):
    """(Instance, [drain, gate, source, body]) of one kit transistor card, nets as written."""
    words = card_words(" ".join(words))
    card = words[0]
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise SpiceError(f"{where}: {card} has {len(positional) - 2} terminals, expected 4")
    params = _parameters([word for word in words if "=" in word], f"{where}, {card}")
    if "w" not in params or "l" not in params:
        raise SpiceError(f"{where}: {card} gives no w or no l")
    instance = Instance(card, positional[-1], params["w"], params["l"], params.get("m", 1.0), params.get("mult", 1.0))
    return instance, positional[1:5]


def read_devices(path, cell):
    """{role: [Instance]} of the cell in a netlist, after checking its ports and devices."""
    design = DESIGNS[cell]
    where = f"{cell} (every corner and figure)"
    ports, cards = subcircuit(path, cell, where)
    if ports != design.ports:
        raise SpiceError(f"{where}: .subckt {cell} in {path} has ports '{' '.join(ports)}', "
                         f"expected '{' '.join(design.ports)}'")
    roles = {role: [] for role in design.devices}
    nets, dummies = set(), []
    for words in cards:
        words = card_words(" ".join(words))
        card = words[0]
        positional = [word for word in words if "=" not in word]
        if card[0] in "rc":
            nets.update(positional[1:3])
            continue
        if card[0] != "x":
            raise SpiceError(f"{where}: unexpected card '{' '.join(words)}' in {path}")
        if positional[-1] not in (NFET, PFET):
            if positional[-1].startswith("sky130_fd_pr__"):
                continue
            raise SpiceError(f"{where}: {card} instances {positional[-1]}, but the netlist must be flat")

        # Sort each transistor into its role by its nets, drain and source either way round
        instance, terminals = transistor_card(words, where)
        nets.update(terminals)
        drain, gate, source, body = (net.split("__", 1)[0] for net in terminals)
        found = [role for role, device in design.devices.items()
                 if (device.model, device.gate, device.body) == (instance.model, gate, body)
                 and {drain, source} == set(device.channel)]
        if found:
            roles[found[0]].append(instance)
        elif drain == gate == source:
            dummies.append(instance)
        else:
            raise SpiceError(f"{where}: {card} ({instance.model} d={drain} g={gate} s={source} b={body}) "
                             f"is no device of the design")
    for role, device in design.devices.items():
        if not roles[role]:
            raise SpiceError(f"{where}: {path} has no {role} device ({device})")
    return roles, nets, dummies


def check_sizes(cell, roles):
    """Refuse a device whose length or whole gate width differs from the design."""
    for role, device in DESIGNS[cell].devices.items():
        for instance in roles[role]:
            if abs(instance.l - device.l) > 1e-6:
                raise SpiceError(f"{cell}, {role}: {instance.name} has l = {instance.l:g} um, expected {device.l:g} um")
        width = sum(instance.w * instance.m for instance in roles[role])
        if abs(width - device.w * device.fingers) > 1e-6 * device.w * device.fingers:
            raise SpiceError(f"{cell}, {role}: {width:g} um of gate width in {len(roles[role])} devices, "
                             f"expected {device.fingers} x {device.w:g} um")


def load(netlist_dir, cell):
    path = Path(netlist_dir) / f"{cell}.spice"
    roles, nets, dummies = read_devices(path, cell)
    check_sizes(cell, roles)
    say(f"{cell}: {path}, " + ", ".join(f"{role} {len(instances)}" for role, instances in roles.items())
        + f" transistors, {len(dummies)} dummies with gate, drain and source on one net")
    return path, roles, nets


def node(nets, base, cell):
    """The node of net base in the netlist, or one of its extracted pieces."""
    if base in nets:
        return base
    pieces = sorted(net for net in nets if net.split("__", 1)[0] == base)
    if not pieces:
        raise SpiceError(f"{cell}: the netlist has no net {base}")
    return pieces[0]


# Kit threshold mismatch

def _evaluate(expression, names, where):
    """Value of an arithmetic expression of the kit, with names looked up in names."""
    functions = {"sqrt": math.sqrt, "agauss": lambda nominal, spread, sigmas: nominal + spread / sigmas * names["__z"],
                 "abs": abs, "exp": math.exp}
    operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                 ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}

    def value(item):
        if isinstance(item, ast.Constant) and isinstance(item.value, (int, float)):
            return float(item.value)
        if isinstance(item, ast.Name):
            return names[item.id]
        if isinstance(item, ast.UnaryOp) and isinstance(item.op, (ast.USub, ast.UAdd)):
            return -value(item.operand) if isinstance(item.op, ast.USub) else value(item.operand)
        if isinstance(item, ast.BinOp) and type(item.op) in operators:
            return operators[type(item.op)](value(item.left), value(item.right))
        if isinstance(item, ast.Call) and isinstance(item.func, ast.Name) and item.func.id in functions:
            return functions[item.func.id](*[value(argument) for argument in item.args])
        raise SpiceError(f"{where}: cannot evaluate '{ast.unparse(item)}'")

    try:
        tree = ast.parse(expression.strip("{}' ").replace("^", "**"), mode="eval")
    except SyntaxError:
        raise SpiceError(f"{where}: cannot read the expression {expression}") from None
    return value(tree.body)


class _Names(dict):
    """Names of a kit subcircuit: its own parameters, then known values, then free ones."""

    def __init__(self, own, known, free, where):
        super().__init__(known)
        self.own, self.free, self.where, self.unknown = own, free, where, set()

    def __missing__(self, name):
        if name in self.own:
            self[name] = _evaluate(self.own.pop(name), self, self.where)
            return self[name]
        self.unknown.add(name)
        return self.free


def kit_vth_law(model, fets=None, globals_path=None, section=MISMATCH_SECTION):
    """sigma(l, w, mult) in V of the threshold shift that one instance of model draws in section."""
    fets = Path(fets or pdk_root() / FETS)
    where = f"{model} in {fets}"
    _, body = kit_subcircuit({fets: kit_text(fets, "transistor models")}, model, section)

    # Split the subcircuit into its parameters and the delvto of its device
    own, delvto = {}, []
    for line in body.lower().splitlines():
        line = line.strip()
        pairs = re.findall(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)", line)
        if line.startswith(".param"):
            own.update(pairs)
        elif line.startswith("m"):
            delvto += [value for key, value in pairs if key == "delvto"]
    if len(delvto) != 1:
        raise SpiceError(f"{where}: expected one delvto on the device, found {len(delvto)}")

    # Take the section's switches and the kit's matching constant
    known = {}
    for card in model_cards(section):
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", card.strip(), re.I)
        if match:
            known[match[1].lower()] = float(match[2])
    constant = f"sw_mm_vth0_{model}"
    known[constant] = kit_constant(constant, "transistor matching constants", globals_path)

    def shift(l, w, mult, draw, free):
        names = _Names(dict(own), {**known, "l": l, "w": w, "mult": mult, "__z": draw}, free, where)
        value = _evaluate(delvto[0], names, where)
        return value, names.unknown

    # Take the slope against the draw, and refuse one that depends on a name the kit leaves to the corner
    def law(l, w, mult=1.0):
        slopes = []
        for free in (0.0, 0.01):
            (low, _), (middle, _), (high, unknown) = (shift(l, w, mult, draw, free) for draw in (-1.0, 0.0, 1.0))
            if abs(high - 2 * middle + low) > 1e-9 * max(abs(high - low), 1e-30):
                raise SpiceError(f"{where}: delvto is not linear in the AGAUSS draw")
            slopes.append((high - low) / 2)
        if abs(slopes[0] - slopes[1]) > 1e-9 * abs(slopes[0]):
            raise SpiceError(f"{where}: the mismatch term of delvto depends on {', '.join(sorted(unknown))}")
        if slopes[0] == 0:
            raise SpiceError(f"{where}: delvto draws no threshold mismatch in section {section}")
        return abs(slopes[0])

    return law


def device_sigma(instances, law):
    """Sigma of the threshold of a device made of instances that each draw their own shift.

    Each instance is weighted by its share of the current (m w / l), and an
    instance with m > 1 is one draw for all its copies, as ngspice expands it.
    """
    weights = [instance.m * instance.w / instance.l for instance in instances]
    spreads = [law(instance.l, instance.w, instance.mult) for instance in instances]
    return math.sqrt(sum((weight * spread) ** 2 for weight, spread in zip(weights, spreads))) / sum(weights)


def device_sigmas(roles, laws, names):
    return {name: device_sigma(roles[name], laws[roles[name][0].model]) for name in names}


def kit_laws(models):
    return {model: kit_vth_law(model) for model in models}


def hand_ratio_sigma(gm_over_id, sigma_reference, sigma_output):
    return gm_over_id * math.hypot(sigma_reference, sigma_output)


def hand_offset_sigma(sigma_a, sigma_b):
    return math.hypot(sigma_a, sigma_b)


# Operating point checks

def least_margin(margins):
    """(name, margin) of the transistor nearest the edge of saturation; margins is {name: |vds| - vdsat}."""
    if not margins:
        raise SpiceError("no transistor to check for saturation")
    name = min(margins, key=margins.get)
    return name, margins[name]


def check_saturation(margins, where):
    name, margin = least_margin(margins)
    if margin < SATURATION_MARGIN:
        raise SpiceError(f"{where}: {name} is out of saturation, |vds| - vdsat = {1e3 * margin:.0f} mV "
                         f"(at least {1e3 * SATURATION_MARGIN:.0f} mV needed)")
    return name, margin


def check_ratio(ratio, expected, where):
    if not math.isfinite(ratio) or abs(ratio / expected - 1) > RATIO_LIMIT:
        raise SpiceError(f"{where}: the ratio is {ratio:.4f}, more than {100 * RATIO_LIMIT:g}% from {expected}")


class Readings:
    """The vectors that a deck prints, with their labels, and the .save card that keeps only what they use.

    Saving only these keeps the vector lookups of ngspice fast on an extracted
    netlist with many copies, which otherwise holds every node voltage.
    """

    def __init__(self):
        self.lines, self.labels, self.kept = [], {}, {}

    def keep(self, *expressions):
        for expression in expressions:
            for source in re.findall(r"@[^\s\[]+\[\w+\]|[iv]\([^()]+\)", expression):
                self.kept[source] = True

    def add(self, vector, expression, label):
        vector = vector.lower()
        self.keep(expression)
        self.lines += [f"let {vector} = {expression}", f"print {vector}"]
        self.labels[vector] = label
        return vector

    def card(self):
        return ".save " + " ".join(self.kept)


def saturation_probes(readings, roles, copy, design):
    """{transistor: (vds vector, vdsat vector)} of every transistor of one copy."""
    probes = {}
    for role in design.devices:
        for index, instance in enumerate(roles[role]):
            device = f"@m.{copy}.{instance.name}.m{instance.model}"
            label = f"{copy}.{instance.name} ({role})"
            stem = f"{copy}_{role.replace(' ', '_')}_{index}"
            probes[label] = tuple(readings.add(f"{quantity}_{stem}", f"{device}[{quantity}]", f"{quantity} of {label}")
                                  for quantity in ("vds", "vdsat"))
    return probes


def margins_of(values, probes):
    return {label: abs(values[vds]) - abs(values[vdsat]) for label, (vds, vdsat) in probes.items()}


def deck(title, cards, corner, path, circuit, readings, control):
    return "\n".join([f"* {title}", *cards, SOLVER, f".temp {number(corner.temp)}", f'.include "{Path(path).resolve()}"',
                      *circuit, readings.card(), ".control", *control, ".endc", ".end", ""])


# Mirror benches

def mirror_copy(cell, copy, output):
    """Cards of one copy of a mirror with its reference current, and each output held at output."""
    design = MIRRORS[cell]
    lines = [f"* {copy}: outputs at {output}"]
    if design.rail == "vss":
        lines.append(f"i_{copy} vdd feed_{copy} dc {number(design.reference)}")
    else:
        lines.append(f"i_{copy} feed_{copy} 0 dc {number(design.reference)}")
    lines.append(f"vm_{copy}_in feed_{copy} in_{copy} 0")
    for port in OUTPUTS:
        level = f"v(in_{copy})" if output == "v(in)" else number(output)
        lines += [f"b_{copy}_{port} hold_{copy}_{port} 0 v = {level}",
                  f"vm_{copy}_{port} hold_{copy}_{port} {port}_{copy} 0"]
    if "cas" in design.ports:
        lines.append(f"b_{copy}_cas cas_{copy} 0 v = v(in_{copy}) - {number(CASCODE_DROP)}")
    nets = {"rail": "0" if design.rail == "vss" else "vdd"}
    lines.append(f"{copy} {' '.join(nets.get(port, f'{port}_{copy}') for port in design.ports)} {cell}")
    return lines


def read_currents(readings, copy, sample=""):
    for port in OUTPUTS:
        readings.add(f"ratio_{copy}_{port}", f"i(vm_{copy}_{port}) / i(vm_{copy}_in)", f"{port} over in{sample}")
    readings.add(f"vin_{copy}", f"v(in_{copy})", f"v(in){sample}")


def mirror_ratio(cell, path, roles, nets, corner, folder):
    """Output over reference current at one corner, with the outputs at v(in) and at vdd/2."""
    design = MIRRORS[cell]
    context = f"{cell} at {corner.name}"
    benches = {"vin": ("v(in)", "v(in)"), "half": (corner.vdd / 2, "vdd/2")}
    circuit = [f"vdd vdd 0 {number(corner.vdd)}"]
    readings, probes = Readings(), {}
    for bench, (output, shown) in benches.items():
        circuit += mirror_copy(cell, f"x{bench}", output)
        read_currents(readings, f"x{bench}", f", outputs at {shown}")
        for net in design.internal:
            readings.add(f"{bench}_{net}", f"v(x{bench}.{node(nets, net, cell)})", f"v({net}), outputs at {shown}")
        probes[bench] = saturation_probes(readings, roles, f"x{bench}", design)
    text = run_ngspice(folder, deck(f"{cell} mirror ratio at {corner}", corner_cards(corner), corner, path, circuit,
                                    readings, ["op", *readings.lines]), context, "ratio")

    # Read the ratios, the internal nodes and the saturation of every transistor
    values = read_values(text, readings.labels, context)
    results = {}
    for bench, (_, shown) in benches.items():
        where = f"{context}, ratio with the outputs at {shown}"
        for port in OUTPUTS:
            ratio = values[f"ratio_x{bench}_{port}"]
            if ratio <= 0:
                raise SpiceError(f"{where}: {port} carries {ratio:g} times the reference current")
            results[f"{port}_{bench}"] = ratio
        results[f"in_{bench}"] = values[f"vin_x{bench}"]
        results.update({f"{net}_{bench}": values[f"{bench}_{net}"] for net in design.internal})
        results[f"margin_{bench}"] = check_saturation(margins_of(values, probes[bench]), where)
    if corner.name == "tt":
        for port in OUTPUTS:
            check_ratio(results[f"{port}_vin"], design.ratio, f"{context}, {port} over in with the outputs at v(in)")
    return results


def mirror_mismatch(cell, path, corner, samples, folder, seed=SEED):
    """{output: [Iout / (m Iin) - 1 of each sample]} and the gm/Id of each sample, from one tt_mm run.

    The copies use the bench of the v(in) column, so their saturation is the
    one checked there at tt.
    """
    design = MIRRORS[cell]
    context = f"{cell} mismatch at {MISMATCH_SECTION}"
    copies = [f"xs{sample}" for sample in range(samples)]
    circuit = [f"vdd vdd 0 {number(corner.vdd)}"]
    readings = Readings()
    for copy in copies:
        circuit += mirror_copy(cell, copy, "v(in)")
        read_currents(readings, copy, f", sample {copy}")
    control = ["op", *readings.lines]

    # Raise every reference current by 1% for gm/Id
    control += [f"alter i_{copy} dc = {number(design.reference * CURRENT_STEP)}" for copy in copies]
    stepped = Readings()
    for copy in copies:
        stepped.add(f"step_{copy}", f"v(in_{copy})", f"v(in) with 1% more current, sample {copy}")
    control += ["op", *stepped.lines]
    readings.labels.update(stepped.labels)
    text = run_ngspice(folder, deck(f"{cell} mirror mismatch, {samples} samples",
                                    [*model_cards(MISMATCH_SECTION), f".option seed={seed}"], corner, path, circuit,
                                    readings, control), context, "mismatch")

    values = read_values(text, readings.labels, context)
    errors = {port: [values[f"ratio_{copy}_{port}"] / design.ratio - 1 for copy in copies] for port in OUTPUTS}
    gm_over_id = []
    for copy in copies:
        step = abs(values[f"step_{copy}"] - values[f"vin_{copy}"])
        if step <= 0:
            raise SpiceError(f"{context}, gm/Id: v(in) of {copy} did not move with 1% more current")
        gm_over_id.append(math.log(CURRENT_STEP) / step)
    return errors, gm_over_id


# Pair benches

def pair_circuit(cell, corner, copies):
    circuit = [f"vdd vdd 0 {number(corner.vdd)}", "vcm cm 0 0", "vdiff diff 0 0",
               "bga ga 0 v = v(cm) + v(diff) / 2", "bgb gb 0 v = v(cm) - v(diff) / 2"]
    for copy in copies:
        circuit += [f"vda_{copy} da_{copy} 0 {number(corner.vdd - DRAIN_DROP)}",
                    f"vdb_{copy} db_{copy} 0 {number(corner.vdd - DRAIN_DROP)}",
                    f"{copy} da_{copy} db_{copy} ga gb vdd vdd {cell}"]
    return circuit


def offset_lines(readings, copies):
    """Sweep v(ga) - v(gb) and take, for each copy, the value at which |Ia| = |Ib|."""
    lines = [f"dc vdiff {number(-OFFSET_SPAN)} {number(OFFSET_SPAN)} {number(OFFSET_STEP)}"]
    for copy in copies:
        readings.keep(f"i(vda_{copy})", f"i(vdb_{copy})")
        lines += [f"let diff_{copy} = abs(i(vda_{copy})) - abs(i(vdb_{copy}))", f"meas dc vos_{copy} when diff_{copy}=0",
                  f"print vos_{copy}"]
        readings.labels[f"vos_{copy}"] = f"input offset, {copy}"
    return lines


def pair_offset(cell, path, roles, corner, folder):
    """Gate bias for the pair current, Vos, and each side's current and gm at the balance, at one corner."""
    design = PAIRS[cell]
    context = f"{cell} at {corner.name}"
    copy = "x0"
    readings = Readings()
    readings.keep(f"i(vda_{copy})", f"i(vdb_{copy})")
    readings.labels["vbias"] = "gate bias"
    control = [f"dc vcm 0 {number(corner.vdd)} {number(BIAS_STEP)}",
               f"let current = (abs(i(vda_{copy})) + abs(i(vdb_{copy}))) / 2",
               f"meas dc vbias when current={number(PAIR_CURRENT)}", "print vbias", "alter vcm dc = $&vbias",
               *offset_lines(readings, [copy]), f"alter vdiff dc = $&vos_{copy}", "op"]

    # Read both currents, each side's gm and every saturation margin at the balance
    before = len(readings.lines)
    readings.add("ia", f"abs(i(vda_{copy}))", "|Ia| at the balance")
    readings.add("ib", f"abs(i(vdb_{copy}))", "|Ib| at the balance")
    gm = {}
    for role in design.devices:
        for index, instance in enumerate(roles[role]):
            vector = readings.add(f"gm_{role}_{index}", f"@m.{copy}.{instance.name}.m{instance.model}[gm]",
                                  f"gm of {role}")
            gm[vector] = role
    probes = saturation_probes(readings, roles, copy, design)
    control += readings.lines[before:]
    text = run_ngspice(folder, deck(f"{cell} offset at {corner}", corner_cards(corner), corner, path,
                                    pair_circuit(cell, corner, [copy]), readings, control), context, "offset")

    values = read_values(text, readings.labels, context)
    if abs(values["ia"] - values["ib"]) > BALANCE * (values["ia"] + values["ib"]) / 2:
        raise SpiceError(f"{context}, input offset: |Ia| = {values['ia']:.6g} A and |Ib| = {values['ib']:.6g} A "
                         f"do not balance at Vos")
    margin = check_saturation(margins_of(values, probes), f"{context}, input offset")
    return {"vbias": values["vbias"], "vos": values[f"vos_{copy}"], "current": (values["ia"] + values["ib"]) / 2,
            **{f"gm {role}": sum(values[vector] for vector, name in gm.items() if name == role)
               for role in design.devices}, "margin": margin}


def pair_mismatch(cell, path, corner, vbias, samples, folder, seed=SEED):
    """Vos of each sample from copies of the pair in one tt_mm run, at the gate bias vbias."""
    context = f"{cell} mismatch at {MISMATCH_SECTION}"
    copies = [f"xs{sample}" for sample in range(samples)]
    readings = Readings()
    control = [f"alter vcm dc = {number(vbias)}", *offset_lines(readings, copies)]
    text = run_ngspice(folder, deck(f"{cell} offset mismatch, {samples} samples",
                                    [*model_cards(MISMATCH_SECTION), f".option seed={seed}"], corner, path,
                                    pair_circuit(cell, corner, copies), readings, control), context, "mismatch")
    values = read_values(text, readings.labels, context)
    return [values[f"vos_{copy}"] for copy in copies]


def spread(values, what):
    if len(values) < 2:
        raise SpiceError(f"{what}: {len(values)} samples give no spread")
    return statistics.mean(values), statistics.stdev(values)


# Report

def markdown(ratios, mirror_spreads, offsets, pair_spreads, corners, netlist_dir, commit, command):
    lines = ["# Matched devices", "",
             "This report gives the current ratio of mirror_n2 and mirror_pcas and the input offset of the LNTA "
             f"input pair ccpair_p160, simulated in ngspice on the netlists in {netlist_dir}. Each figure stands "
             "beside the value that the design ratio or the kit's mismatch formula gives. The run fails rather than write a figure that cannot "
             "be read, or one taken with a transistor out of saturation."]
    if ratios:
        lines += ["", "## Mirror ratio", "",
                  "The reference current is 20 uA into `in` from the vdd supply for mirror_n2 and 10 uA drawn out "
                  "of `in` to ground for mirror_pcas. Each output is held by a voltage source, either at v(in) or "
                  "at vdd/2, and the ratio is its current over the reference current. For mirror_pcas, `cas` "
                  f"follows v(in) - {CASCODE_DROP:g} V. With the outputs at v(in) the ratio must lie within "
                  f"{100 * RATIO_LIMIT:g}% of m at tt.", "",
                  "| cell | corner | out1, v(in) | out2, v(in) | out1, vdd/2 | out2, vdd/2 | m | "
                  "least saturation margin (mV) |", "|---|---|---:|---:|---:|---:|---:|---:|"]
        for (cell, corner), figures in ratios.items():
            margin = min(figures["margin_vin"][1], figures["margin_half"][1])
            lines.append(f"| {cell} | {corner} | {figures['out1_vin']:.4f} | {figures['out2_vin']:.4f} | "
                         f"{figures['out1_half']:.4f} | {figures['out2_half']:.4f} | {MIRRORS[cell].ratio} | "
                         f"{1e3 * margin:.0f} |")
        internal = [(cell, corner, figures) for (cell, corner), figures in ratios.items() if MIRRORS[cell].internal]
        if internal:
            lines += ["", "The internal nodes of mirror_pcas (V) are:", "",
                      "| corner | outputs at | v(in) | v(nin) | v(nout1) | v(nout2) |", "|---|---|---:|---:|---:|---:|"]
            for cell, corner, figures in internal:
                for bench, shown in (("vin", "v(in)"), ("half", "vdd/2")):
                    lines.append(f"| {corner} | {shown} | {figures[f'in_{bench}']:.3f} | "
                                 + " | ".join(f"{figures[f'{net}_{bench}']:.3f}" for net in MIRRORS[cell].internal)
                                 + " |")
        lines += ["", f"A transistor counts as saturated when |vds| exceeds its vdsat by at least "
                  f"{1e3 * SATURATION_MARGIN:.0f} mV. Every mirror and cascode transistor is checked in both "
                  f"benches at every corner, and always at tt."]
    if mirror_spreads:
        lines += ["", "## Mirror mismatch", "",
                  f"The figure is Iout / (m Iin) - 1 over {SAMPLES} copies of the cell in one run of section "
                  f"{MISMATCH_SECTION} (seed {SEED}), at the tt supply and temperature and with the outputs at "
                  f"v(in), as in the tt row above. The formula is (gm/Id) sqrt(sigma_vth(ref)^2 + "
                  f"sigma_vth(out)^2). Here sigma_vth is the kit's threshold mismatch of one instance combined "
                  f"over the instances of the device in the netlist, and gm/Id is ln({CURRENT_STEP:g}) over the "
                  f"move of v(in) when the reference current is raised by {100 * (CURRENT_STEP - 1):.0f}% in the "
                  f"same run.", "",
                  "| cell | output | mean (%) | sigma (%) | sigma, formula (%) | gm/Id (1/V) | "
                  "sigma_vth ref (mV) | sigma_vth out (mV) |", "|---|---|---:|---:|---:|---:|---:|---:|"]
        for cell, figures in mirror_spreads.items():
            for port in OUTPUTS:
                mean, sigma = figures[port]
                lines.append(f"| {cell} | {port} | {100 * mean:+.3f} | {100 * sigma:.3f} | "
                             f"{100 * figures['hand'][port]:.3f} | {figures['gm_over_id']:.2f} | "
                             f"{1e3 * figures['sigma_vth']['ref']:.3f} | {1e3 * figures['sigma_vth'][port]:.3f} |")
        if "mirror_pcas" in mirror_spreads:
            lines += ["", "The cascodes of mirror_pcas draw their own mismatch as well. This adds a little to "
                      "the simulated spread and is left out of the formula."]
    if offsets:
        lines += ["", "## Input pair offset", "",
                  f"Both drains are held at vdd - {DRAIN_DROP:g} V, with s and body at vdd. A dc sweep of the "
                  f"common gate voltage in {1e3 * BIAS_STEP:g} mV steps sets the mean drain current to "
                  f"{1e3 * PAIR_CURRENT:g} mA. Vos is v(ga) - v(gb) at which |Ia| = |Ib|, found in a sweep of "
                  f"+-{1e3 * OFFSET_SPAN:g} mV in {1e3 * OFFSET_STEP:g} mV steps. A positive Vos means that ga must "
                  f"be raised to bring |Ia| down to |Ib|. The gm of each side is summed over its instances at the "
                  f"balance. The formula gives no systematic offset, so the nominal Vos shows the asymmetry of the "
                  f"netlist alone.", "",
                  "| cell | corner | v(ga), v(gb) (V) | Vos (uV) | current (mA) | gm M_a (mS) | gm M_b (mS) |",
                  "|---|---|---:|---:|---:|---:|---:|"]
        for (cell, corner), figures in offsets.items():
            lines.append(f"| {cell} | {corner} | {figures['vbias']:.4f} | {1e6 * figures['vos']:+.3f} | "
                         f"{1e3 * figures['current']:.4f} | {1e3 * figures['gm M_a']:.3f} | "
                         f"{1e3 * figures['gm M_b']:.3f} |")
    if pair_spreads:
        lines += ["", f"The random offset is taken over {SAMPLES} copies of the pair in one run of section "
                  f"{MISMATCH_SECTION} (seed {SEED}), at the gate voltage of the tt row. The formula is "
                  f"sqrt(sigma_vth(M_a)^2 + sigma_vth(M_b)^2), which is sqrt(2) sigma_vth for two equal devices.",
                  "", "| cell | mean (mV) | sigma (mV) | sigma, formula (mV) | sigma_vth M_a (mV) | "
                  "sigma_vth M_b (mV) |", "|---|---:|---:|---:|---:|---:|"]
        for cell, figures in pair_spreads.items():
            lines.append(f"| {cell} | {1e3 * figures['mean']:+.4f} | {1e3 * figures['sigma']:.4f} | "
                         f"{1e3 * figures['hand']:.4f} | {1e3 * figures['sigma_vth']['M_a']:.4f} | "
                         f"{1e3 * figures['sigma_vth']['M_b']:.4f} |")
    lines += ["", "## Corners", "", "| corner | process | vdd (V) | temp (C) | res | cap |",
              "|---|---|---:|---:|---|---|"]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.res} | {corner.cap} |"
              for corner in corners]
    lines += ["", "## Run", "", f"The figures were written by `{command}` at commit {commit} on "
              f"{datetime.date.today().isoformat()}."]
    return "\n".join(lines) + "\n"


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "figure", "value", "unit", "formula"])
        writer.writerows(rows)


def csv_rows(ratios, mirror_spreads, offsets, pair_spreads):
    rows = []
    for (cell, corner), figures in ratios.items():
        for bench in ("vin", "half"):
            for port in OUTPUTS:
                rows.append([cell, corner, f"ratio_{port}_{bench}", f"{figures[f'{port}_{bench}']:.6g}", "",
                             MIRRORS[cell].ratio])
    for cell, figures in mirror_spreads.items():
        for port in OUTPUTS:
            rows.append([cell, MISMATCH_SECTION, f"mismatch_mean_{port}", f"{100 * figures[port][0]:.6g}", "%", 0])
            rows.append([cell, MISMATCH_SECTION, f"mismatch_sigma_{port}", f"{100 * figures[port][1]:.6g}", "%",
                         f"{100 * figures['hand'][port]:.6g}"])
        rows.append([cell, MISMATCH_SECTION, "gm_over_id", f"{figures['gm_over_id']:.6g}", "1/V", ""])
    for (cell, corner), figures in offsets.items():
        rows += [[cell, corner, "gate_bias", f"{figures['vbias']:.6g}", "V", ""],
                 [cell, corner, "vos", f"{1e6 * figures['vos']:.6g}", "uV", 0],
                 [cell, corner, "gm_a", f"{1e3 * figures['gm M_a']:.6g}", "mS", ""],
                 [cell, corner, "gm_b", f"{1e3 * figures['gm M_b']:.6g}", "mS", ""]]
    for cell, figures in pair_spreads.items():
        rows += [[cell, MISMATCH_SECTION, "vos_mean", f"{1e3 * figures['mean']:.6g}", "mV", 0],
                 [cell, MISMATCH_SECTION, "vos_sigma", f"{1e3 * figures['sigma']:.6g}", "mV",
                  f"{1e3 * figures['hand']:.6g}"]]
    return rows


# Command

def say(text):
    print(text, file=sys.stderr, flush=True)


def timed(what, job):
    started = cpu_seconds()
    say(f"{what}: simulating")
    result = job()
    say(f"{what}: {cpu_seconds() - started:.2f} s of CPU")
    return result


def mirror_figures(cell, loaded, sigmas, corners, typical, samples, out, ratios, spreads):
    path, roles, nets = loaded
    for corner in corners + ([] if typical in corners else [typical]):
        figures = timed(f"{cell} at {corner.name}, ratio",
                        lambda: mirror_ratio(cell, path, roles, nets, corner, out / cell / corner.name))
        say(f"{cell} at {corner.name}: "
            + ", ".join(f"{port} {figures[f'{port}_{bench}']:.4f} at {bench}" for bench in ("vin", "half")
                        for port in OUTPUTS) + ", "
            + ", ".join(f"v({net}) {figures[f'{net}_vin']:.3f} V" for net in ("in", *MIRRORS[cell].internal))
            + f", least margin {1e3 * figures['margin_vin'][1]:.0f} mV ({figures['margin_vin'][0]})")
        if corner in corners:
            ratios[(cell, corner.name)] = figures

    errors, gm_over_id = timed(f"{cell}, mismatch over {samples} samples", lambda: mirror_mismatch(
        cell, path, typical, samples, out / cell / "mismatch"))
    figures = {port: spread(errors[port], f"{cell} mismatch, {port}") for port in OUTPUTS}
    figures["gm_over_id"] = statistics.mean(gm_over_id)
    figures["sigma_vth"] = sigmas
    figures["hand"] = {port: hand_ratio_sigma(figures["gm_over_id"], sigmas["ref"], sigmas[port]) for port in OUTPUTS}
    spreads[cell] = figures
    for port in OUTPUTS:
        say(f"{cell} mismatch {port}: mean {100 * figures[port][0]:+.3f}%, sigma {100 * figures[port][1]:.3f}%, "
            f"formula {100 * figures['hand'][port]:.3f}% (gm/Id {figures['gm_over_id']:.2f} /V)")


def pair_figures(cell, loaded, sigmas, corners, typical, samples, out, offsets, spreads):
    path, roles, _ = loaded
    bias = None
    for corner in corners + ([] if typical in corners else [typical]):
        figures = timed(f"{cell} at {corner.name}, offset",
                        lambda: pair_offset(cell, path, roles, corner, out / cell / corner.name))
        say(f"{cell} at {corner.name}: gates at {figures['vbias']:.4f} V, Vos {1e3 * figures['vos']:+.4f} mV, "
            f"gm {1e3 * figures['gm M_a']:.3f} mS and {1e3 * figures['gm M_b']:.3f} mS")
        if corner in corners:
            offsets[(cell, corner.name)] = figures
        if corner == typical:
            bias = figures["vbias"]

    sampled = timed(f"{cell}, mismatch over {samples} samples", lambda: pair_mismatch(
        cell, path, typical, bias, samples, out / cell / "mismatch"))
    mean, sigma = spread(sampled, f"{cell} mismatch, input offset")
    spreads[cell] = {"mean": mean, "sigma": sigma, "sigma_vth": sigmas,
                     "hand": hand_offset_sigma(sigmas["M_a"], sigmas["M_b"])}
    say(f"{cell} mismatch: Vos mean {1e3 * mean:+.4f} mV, sigma {1e3 * sigma:.4f} mV, "
        f"formula {1e3 * spreads[cell]['hand']:.4f} mV")


def run(cells, corners, netlist_dir, out, typical, commit="(not given)", command="", samples=SAMPLES):
    """Every figure of the cells; the mismatch runs and the pair's gate bias use the corner typical."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("matched.md", "matched.csv"):
        (out / name).unlink(missing_ok=True)

    # Check every netlist and the kit before any run
    loaded = {cell: load(netlist_dir, cell) for cell in cells}
    laws = kit_laws(sorted({device.model for cell in cells for device in DESIGNS[cell].devices.values()}))

    # Simulate one cell at a time
    ratios, mirror_spreads, offsets, pair_spreads = {}, {}, {}, {}
    for cell in cells:
        sigmas = device_sigmas(loaded[cell][1], laws, DESIGNS[cell].devices)
        if cell in MIRRORS:
            mirror_figures(cell, loaded[cell], sigmas, corners, typical, samples, out, ratios, mirror_spreads)
        else:
            pair_figures(cell, loaded[cell], sigmas, corners, typical, samples, out, offsets, pair_spreads)

    # Write the report and the CSV
    table = markdown(ratios, mirror_spreads, offsets, pair_spreads, corners, netlist_dir, commit, command)
    (out / "matched.md").write_text(table)
    write_csv(out / "matched.csv", csv_rows(ratios, mirror_spreads, offsets, pair_spreads))
    return (ratios, mirror_spreads, offsets, pair_spreads), table


def typical_corner(limits):
    found = [corner for corner in read_corners(limits) if corner.name == "tt"]
    if not found:
        raise SpiceError(f"{limits} has no corner tt for the mismatch runs")
    return found[0]


def main(argv=None):
    parser = command_line("matched", "mirror ratio and input pair offset, at every corner and over "
                          f"{MISMATCH_SECTION} samples", CELLS, "build/characterize/matched")
    parser.add_argument("--commit", default="(not given)")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "salve.characterize.matched", *(sys.argv[1:] if argv is None else argv)])

    def run_all(cells, corners, netlist_dir, out):
        return run(cells, corners, netlist_dir, out, typical_corner(args.limits), args.commit, command)

    return run_command(parser, argv, CELLS, run_all)


if __name__ == "__main__":
    sys.exit(main())
