"""Resistance of the res_high_po cells"""

import csv
import math
import re
import sys
import time
from pathlib import Path

from salve.characterize import command_line, run_command
from salve.resistor import SIGNED, model_name
from salve.tech import RES_HIGH_PO
from salve.spice import LIBRARY, SpiceError, corner_cards, number, read_values, run_ngspice, subcircuit

PORTS = ("p", "m", "b")
DRIVE = 1.0
AGREE = 0.02
SCALABLE = "sky130_fd_pr__res_high_po"

# Terms of the scalable model that resistance() writes out. A kit
# whose model lacks any of them is refused rather than computed wrongly.
MODEL_TERMS = (
    "rbody_dw = {-0.001+sw_polycd*2e6}",
    "weff = {w+rbody_dw-0.0672*max(0.69-w,0)+2*sw_polycd}",
    "leff = {l+0.247}",
    "rhead r0 rb rhead_model w = {weff+0.1558} l = 1",
    "rbody rb r1 rbody_model w = {weff} l = {leff}",
    ".model rhead_model r rsh = {rhead_ps*sw_poly_head_res*(1+",
    ".model rbody_model r rsh = {sw_sky130_fd_pr__res_high_po_rs*(1+",
    "tc1 = {tc1sky130_fd_pr__res_generic_pobody} tc2 = {tc2sky130_fd_pr__res_generic_pobody} tnom = 30",
)
PARAMETERS = ("sw_sky130_fd_pr__res_high_po_rs", "sw_poly_head_res", "sw_polycd",
              "tc1sky130_fd_pr__res_generic_pobody", "tc2sky130_fd_pr__res_generic_pobody")
SWITCHES = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0}
TNOM_BODY = 30.0


def _squeeze(text):
    return re.sub(r"\s+", "", text).lower()


def library_text(corner):
    """{path: text} of every file that the kit's cards of a corner load, nested includes too."""
    process = corner.name
    texts = {}

    def walk(path):
        path = Path(path).resolve()
        if path in texts:
            return
        try:
            texts[path] = path.read_text(errors="replace")
        except OSError as error:
            raise SpiceError(f"section {process}: cannot read {path}: {error}") from None
        for match in re.finditer(r"(?im)^\s*\.include\s+[\"']?([^\"'\s]+)", texts[path]):
            walk(path.parent / match[1])

    cards = corner_cards(corner)
    for card in cards:
        if card.lower().startswith(".include"):
            walk(card.split(None, 1)[1].strip("\"'"))
    return cards, texts


def _blocks(texts, name):
    """(path, body) of every .subckt name in texts, continuation lines joined, comments dropped."""
    found = []
    pattern = re.compile(rf"(?ims)^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends\b")
    for path, text in texts.items():
        for match in pattern.finditer(text):
            # Drop comments before joining, because the kit puts comment lines among continuations
            lines = [line.split(";", 1)[0] for line in match[1].splitlines() if not line.lstrip().startswith("*")]
            found.append((path, re.sub(r"\n[ \t]*\+", " ", "\n".join(lines))))
    return found


def kit_subcircuit(texts, name, process):
    """(path, text) of the one .subckt name among the kit files texts, with its continuation lines joined."""
    blocks = _blocks(texts, name)
    if len(blocks) != 1:
        where = ", ".join(str(path) for path, _ in blocks) or "none"
        raise SpiceError(f"section {process}: expected one .subckt {name}, found {len(blocks)} ({where})")
    return blocks[0]


def _parameter(texts, name, process):
    """The value of a .param at the section's corner_factor = 1 with the Monte Carlo switches off."""
    values = set()
    pattern = re.compile(rf"(?im)^\.param\s+{re.escape(name)}\s*=\s*(.*)$")
    for path, text in texts.items():
        for match in pattern.finditer(text):
            expression = match[1].strip()
            plain = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)", expression, re.I)
            corner = re.fullmatch(r"\{([-+]?[\d.]+(?:e[-+]?\d+)?)\+corner_factor\*([-+]?[\d.]+(?:e[-+]?\d+)?)\}"
                                  r"(?:\s*\+\s*process_mc_factor\*MC_PR_SWITCH\*.*)?", expression, re.I)
            if plain:
                values.add(float(plain[1]))
            elif corner:
                values.add(float(corner[1]) + float(corner[2]))
            else:
                raise SpiceError(f"section {process}: cannot read .param {name} = {expression} in {path}")
    if len(values) != 1:
        raise SpiceError(f"section {process}: .param {name} has {len(values) or 'no'} values {sorted(values)}")
    return values.pop()


def model_parameters(corner):
    """What the hand formula needs from the kit's cards of a corner, after checking the formula against it."""
    process = corner.name
    cards, texts = library_text(corner)

    # Check the section's switches
    params = {}
    for card in cards:
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", card.strip(), re.I)
        if match:
            params[match[1].lower()] = match[2]
    if params.get("corner_factor") != "1":
        raise SpiceError(f"section {process}: corner_factor is {params.get('corner_factor')}, expected 1")
    for switch, value in SWITCHES.items():
        if switch not in params or float(params[switch]) != value:
            raise SpiceError(f"section {process}: {switch} is {params.get(switch)}, expected {value:g}")

    # Check that the scalable model still has the terms of the hand formula
    path, body = kit_subcircuit(texts, SCALABLE, process)
    squeezed = _squeeze(body)
    for term in MODEL_TERMS:
        if _squeeze(term) not in squeezed:
            raise SpiceError(f"section {process}: .subckt {SCALABLE} in {path} lacks '{term}', "
                             f"so the hand formula does not hold")
    head = re.search(r"rhead_ps=([\d.]+(?:e[-+]?\d+)?)", squeezed)
    if not head:
        raise SpiceError(f"section {process}: no rhead_ps in .subckt {SCALABLE} of {path}")
    values = {name: _parameter(texts, name, process) for name in PARAMETERS}
    values["rhead_ps"] = float(head[1])
    values["model_file"] = path

    # Check that each fixed-width model is the scalable one at its width
    wrappers = {}
    for width in RES_HIGH_PO["slots"]:
        name = model_name(width)
        where, wrapper = kit_subcircuit(texts, name, process)
        lines = [line.lower().split() for line in wrapper.splitlines()[1:] if line.strip()]
        words = lines[0] if len(lines) == 1 else []
        if SCALABLE not in words or "l=l" not in words or f"w={width:g}" not in words:
            raise SpiceError(f"section {process}: .subckt {name} in {where} is not {SCALABLE} with l=l w={width:g}")
        wrappers[width] = where
    values["wrappers"] = wrappers
    return values


def segment_resistance(width, length, temp, values):
    """One bar of sky130_fd_pr__res_high_po at temp (C), in ohm, as the model computes it."""
    polycd = values["sw_polycd"]
    weff = width + (-0.001 + polycd * 2e6) - 0.0672 * max(0.69 - width, 0) + 2 * polycd
    leff = length + 0.247
    head = values["rhead_ps"] * values["sw_poly_head_res"] / (weff + 0.1558)
    delta = temp - TNOM_BODY
    body = values["sw_sky130_fd_pr__res_high_po_rs"] * leff / weff * (
        1 + values["tc1sky130_fd_pr__res_generic_pobody"] * delta
        + values["tc2sky130_fd_pr__res_generic_pobody"] * delta ** 2)
    return head + body


def resistance(cell, corner, values=None):
    """Hand value of a signed-off cell at a corner: its bars in series."""
    width, length, segments = SIGNED[cell]
    values = values or model_parameters(corner)
    return segments * segment_resistance(width, length, corner.temp, values)


def series_chain(path, cell):
    """The resistors of an extracted cell in order from p to m, as (name, model, l), or a SpiceError."""
    where = f"{cell} (extracted netlist)"
    ports, cards = subcircuit(path, cell, where)
    if ports != PORTS:
        raise SpiceError(f"{where}: .subckt {cell} in {path} has ports '{' '.join(ports)}', "
                         f"expected '{' '.join(PORTS)}'")

    # Sort the cards into resistors and capacitors
    resistors = {}
    for words in cards:
        if words[0].startswith("c"):
            continue
        if not words[0].startswith("x") or len(words) < 5 or not words[4].startswith("sky130_fd_pr__res_high_po"):
            raise SpiceError(f"{where}: unexpected card '{' '.join(words)}'")
        try:
            params = {key: float(value) for key, value in (word.split("=", 1) for word in words[5:])}
        except ValueError:
            raise SpiceError(f"{where}: cannot read the parameters of '{' '.join(words)}'") from None
        if "l" not in params:
            raise SpiceError(f"{where}: {words[0]} has no l")
        extra = {key: value for key, value in params.items() if key not in ("l", "w", "m", "mult")}
        if extra or any(params.get(key, 1) != 1 for key in ("m", "mult")):
            raise SpiceError(f"{where}: {words[0]} has parameters {' '.join(words[5:])}")
        if words[3] != "b":
            raise SpiceError(f"{where}: {words[0]} has its body on {words[3]}, not b")
        resistors[words[0]] = (words[1], words[2], words[4], params["l"], params.get("w"))
    if not resistors:
        raise SpiceError(f"{where}: no resistor")

    # Walk from p to m, each inner net touching exactly two resistors
    chain = []
    net = "p"
    left = dict(resistors)
    while net != "m":
        touching = [name for name, (a, b, *_) in left.items() if net in (a, b)]
        if len(touching) != 1:
            raise SpiceError(f"{where}: net {net} meets {len(touching)} resistors on the way from p to m")
        name = touching[0]
        a, b, model, l, w = left.pop(name)
        chain.append((name, model, l, w))
        net = b if a == net else a
        if net in ("p", "b"):
            raise SpiceError(f"{where}: {name} leads back to {net}")
        others = [other for other, (x, y, *_) in resistors.items() if net in (x, y) and other != name]
        if net != "m" and len(others) != 1:
            raise SpiceError(f"{where}: net {net} joins {len(others) + 1} resistors, not two in series")
    if left:
        raise SpiceError(f"{where}: {', '.join(sorted(left))} lie off the chain from p to m")
    return chain


def check_chain(chain, cell):
    """Refuse a chain whose models, sizes or length differ from the cell's design."""
    width, length, segments = SIGNED[cell]
    where = f"{cell} (extracted netlist)"
    if len(chain) != segments:
        raise SpiceError(f"{where}: {len(chain)} resistors in series, expected {segments}")
    for name, model, l, w in chain:
        if model != model_name(width):
            raise SpiceError(f"{where}: {name} is {model}, expected {model_name(width)}")
        if abs(l - length) > 1e-6:
            raise SpiceError(f"{where}: {name} has l = {l:g} um, expected {length:g} um")
        if w is not None and abs(w - width) > 1e-6:
            raise SpiceError(f"{where}: {name} has w = {w:g} um, expected {width:g} um")


def check_agreement(hand, simulated, where, tolerance=AGREE):
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise SpiceError(f"{where}: resistance {simulated:g} ohm in ngspice, {hand:g} ohm from the formula")
    # Measure against the smaller value, so that the order of the two does not matter
    if abs(simulated - hand) > tolerance * min(hand, simulated):
        raise SpiceError(f"{where}: {simulated:.1f} ohm in ngspice but {hand:.1f} ohm from the formula, "
                         f"{100 * (simulated - hand) / hand:+.2f}% apart (limit {100 * tolerance:g}%)")


def write_deck(cells, corner, netlists):
    lines = [f"* res_high_po cells at {corner}", "",
             f"* models: section {corner.process} of $PDK_ROOT/{LIBRARY.as_posix()}, "
             f"resistors {corner.res}",
             *corner_cards(corner)]
    lines += [f'.include "{Path(netlists[cell]).resolve()}"' for cell in cells]
    lines += [f".temp {corner.temp:g}", "", f"* {DRIVE:g} V on p, m and b grounded"]
    for cell in cells:
        lines += [f"v_{cell} p_{cell} 0 {number(DRIVE)}", f"x_{cell} p_{cell} 0 0 {cell}"]
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let i_{cell} = -i(v_{cell})" for cell in cells]
    lines += ["print " + " ".join(f"i_{cell}" for cell in cells), "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(cells, corner, netlists, folder):
    context = f"res_high_po cells at {corner.name}"
    text = run_ngspice(folder, write_deck(cells, corner, netlists), context, "resistor")
    currents = read_values(text, {f"i_{cell}": f"{cell} current" for cell in cells}, context)
    out = {}
    for cell in cells:
        current = currents[f"i_{cell}"]
        if current <= 0:
            raise SpiceError(f"{cell} at {corner.name}: the current from p to m is {current:g} A")
        out[cell] = DRIVE / current
    return out


def markdown(results, corners, netlist_dir):
    lines = ["# res_high_po resistance", "",
             "| cell | corner | formula (ohm) | ngspice (ohm) | difference (%) |", "|---|---|---:|---:|---:|"]
    for (cell, corner), (hand, simulated) in results.items():
        lines.append(f"| {cell} | {corner.name} | {hand:.0f} | {simulated:.0f} | "
                     f"{100 * (simulated - hand) / hand:+.3f} |")
    lines += ["", f"The netlists are read from {netlist_dir}. ngspice gives {DRIVE:g} V over the DC current "
              f"from p to m, with m and b grounded."]
    lines += ["", "| corner | process | temp (C) | resistors |", "|---|---|---:|---|"]
    lines += [f"| {corner.name} | {corner.process} | {corner.temp:g} | {corner.res} |" for corner in corners]
    return "\n".join(lines) + "\n"


def run(cells, corners, netlist_dir, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("resistor.md", "resistor.csv"):
        (out / name).unlink(missing_ok=True)

    # Check every netlist before any run
    netlists = {}
    for cell in cells:
        path = Path(netlist_dir) / f"{cell}.spice"
        check_chain(series_chain(path, cell), cell)
        netlists[cell] = path

    # Simulate both cells in one run a corner
    results = {}
    for corner in corners:
        started = time.monotonic()
        print(f"{corner.name}: simulating {', '.join(cells)}", file=sys.stderr, flush=True)
        values = model_parameters(corner)
        simulated = simulate(cells, corner, netlists, out / corner.name)
        for cell in cells:
            hand = resistance(cell, corner, values)
            check_agreement(hand, simulated[cell], f"{cell} at {corner.name}")
            results[(cell, corner)] = (hand, simulated[cell])
        print(f"{corner.name}: done in {time.monotonic() - started:.1f} s", file=sys.stderr, flush=True)

    # Write the table and the CSV
    table = markdown(results, corners, netlist_dir)
    (out / "resistor.md").write_text(table)
    with open(out / "resistor.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "process", "temp", "res", "hand_ohm", "ngspice_ohm"])
        for (cell, corner), (hand, simulated) in results.items():
            writer.writerow([cell, corner.name, corner.process, f"{corner.temp:g}", corner.res,
                             f"{hand:.6g}", f"{simulated:.6g}"])
    return results, table


def main(argv=None):
    parser = command_line("resistor", "resistance of the res_high_po cells at every corner, "
                          "from the formula of the kit's model and in ngspice", SIGNED, "build/characterize/resistor")
    return run_command(parser, argv, SIGNED, run)


if __name__ == "__main__":
    sys.exit(main())
