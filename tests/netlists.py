"""Ideal test netlists and bench runs"""

import os
import re
import subprocess
import sys
from pathlib import Path

from salve.characterize import response
from salve.spice import SpiceError, subcircuit, subcircuits

ROOT = Path(__file__).resolve().parent.parent

# Junction estimate of the kit's transistor symbols in the simulation form, in lower case as subcircuits() reads it
ESTIMATE = {"ad": "'int((nf+1)/2) * w/nf * 0.29'", "as": "'int((nf+2)/2) * w/nf * 0.29'",
            "pd": "'2*int((nf+1)/2) * (w/nf + 0.29)'", "ps": "'2*int((nf+2)/2) * (w/nf + 0.29)'",
            "nrd": "'0.29 / w'", "nrs": "'0.29 / w'", "sa": "0", "sb": "0", "sd": "0"}


def spread_estimate(fingers):
    """The estimate that a transistor of one finger and m = fingers carries: the kit's, or for a row of fingers
    the kit's estimate of the whole row spread over them."""
    if fingers == 1:
        return ESTIMATE
    return {**ESTIMATE, "ad": f"'int(({fingers}+1)/2) * w * 0.29 / {fingers}'",
            "as": f"'int(({fingers}+2)/2) * w * 0.29 / {fingers}'",
            "pd": f"'2 * int(({fingers}+1)/2) * (w + 0.29) / {fingers}'",
            "ps": f"'2 * int(({fingers}+2)/2) * (w + 0.29) / {fingers}'"}


def fingers_of(m, where):
    """The m of a card, as written, as a whole number of fingers."""
    try:
        count = float(m)
    except ValueError:
        raise SpiceError(f"{where}: m={m} is not a number") from None
    if count < 1 or count != int(count):
        raise SpiceError(f"{where}: m={m} is not a whole number of fingers")
    return int(count)


def parameter_copy(source, folder, name, changes):
    """A copy of a netlist with some of its ideal_* parameters changed, each of which must exist once."""
    text = Path(source).read_text()
    for key, value in changes.items():
        text, count = re.subn(rf"\bideal_{key}=\S+", f"ideal_{key}={value}", text, count=1)
        assert count == 1, f"{Path(source).name} has no parameter ideal_{key}"
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def ideal_header(folder):
    """A header file with no kit models, for the ideal netlists."""
    path = Path(folder) / "header.spice"
    path.write_text(response.ideal_header())
    return path


def run_bench(bench, folder, netlist, header_path, **changes):
    """Run a bench as signoff does, with its variables set; a value of None drops a variable."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header_path), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder))
    for key, value in changes.items():
        if value is None:
            environment.pop(key, None)
        else:
            environment[key] = str(value)
    return subprocess.run([sys.executable, "-m", f"salve.benches.{bench}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def cards_of(path, cell):
    """(ports, {name: (model, nets, sizes)}) of the .subckt cell of a netlist file."""
    ports, cards = subcircuit(path, cell, f"{cell} schematic")
    found = {}
    for words in cards:
        card = " ".join(words)
        first_size = next((index for index, word in enumerate(words) if "=" in word), len(words))
        nodes = words[1:first_size]
        if words[0].startswith(".") or len(nodes) < 3 or any("=" not in word for word in words[first_size:]):
            raise SpiceError(f"{path}: cannot read the card '{card}'")
        sizes, estimate = {}, {}
        for word in words[first_size:]:
            key, _, value = word.partition("=")
            if key in ESTIMATE:
                estimate[key] = value
                continue
            try:
                sizes[key] = float(value)
            except ValueError:
                raise SpiceError(f"{path}: {key} of '{card}' is not a number") from None
        if words[0] in found:
            raise SpiceError(f"{path}: {words[0]} is defined twice")

        # Take the junction estimate whole and as written for the card's fingers, or not at all
        if estimate:
            fingers = fingers_of(sizes.get("m", 1), f"{path}: '{card}'")
            wanted = spread_estimate(fingers)
            wrong = [key for key in wanted if estimate.get(key) != wanted[key]]
            if wrong:
                raise SpiceError(f"{path}: {', '.join(wrong)} of '{card}' is not the kit's junction estimate for "
                                 f"{fingers} fingers")

        # mult and MF only scale the kit's mismatch and the MIM units, so they must repeat m
        for key in ("mult", "mf"):
            if key in sizes and sizes.pop(key) != sizes.get("m"):
                raise SpiceError(f"{path}: {key} of '{card}' differs from its m")
        found[words[0]] = (nodes[-1], tuple(nodes[:-1]), tuple(sorted(sizes.items())))
    return ports, found


def differences(expected, found):
    """One line for every card that is missing, extra or unlike its expected card."""
    out = []
    for name in sorted(expected.keys() | found.keys()):
        if name not in found:
            out.append(f"{name}: missing")
        elif name not in expected:
            out.append(f"{name}: not in the device list")
        else:
            for field, want, have in zip(("device", "nets", "sizes"), expected[name], found[name]):
                if want != have:
                    out.append(f"{name}: {field} {have}, expected {want}")
    return out


def block(text, cell, where):
    """The lines of the one .subckt cell of a netlist, up to its .ends."""
    starts = [index for index, line in enumerate(text) if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise SpiceError(f"{where}: {len(starts)} definitions of .subckt {cell}")
    for index in range(starts[0], len(text)):
        if re.match(r"\.ends\b", text[index], re.IGNORECASE):
            return text[starts[0]:index + 1]
    raise SpiceError(f"{where}: .subckt {cell} has no .ends")


def lvs_cards(lines, cell):
    """The cards of a .subckt as the LVS form writes them: the simulation form's junction estimate left out, and
    its mult and MF where they repeat m."""
    ports, cards = subcircuits("\n".join(lines))[cell][0]
    out = []
    for words in cards:
        values = dict(word.split("=", 1) for word in words if "=" in word)
        wanted = spread_estimate(fingers_of(values.get("m", "1"), f"{cell}: {words[0]}"))
        dropped = {key for key in wanted if values.get(key) == wanted[key]}
        dropped |= {key for key in ("mult", "mf") if key in values and values[key] == values.get("m")}
        out.append([word for word in words if "=" not in word or word.split("=", 1)[0] not in dropped])
    return ports, out


def child_differences(path, folder, cell, children):
    """Child subcircuits of the netlist that are not those of the cells' own netlists."""
    text = [line.rstrip() for line in path.read_text().splitlines()]
    out = []
    extra = set(subcircuits("\n".join(text))) - {cell, *children}
    if extra:
        out.append(f"{path.name} defines {', '.join(sorted(extra))} besides the signed-off cells")
    for child in children:
        own = folder / f"{child}.spice"
        if not own.is_file():
            raise SpiceError(f"no netlist of {child} at {own}: build the views first (make views)")
        wanted = lvs_cards(block(own.read_text().splitlines(), child, own.name), child)
        if lvs_cards(block(text, child, path.name), child) != wanted:
            out.append(f"{child} in {path.name} is not the .subckt of {own.name}")
    return out


def changed_card_differences(folder, text, old, new, cell, expected):
    """The differences from expected of a copy of a netlist with one card changed, which must exist once."""
    changed, count = re.subn(rf"(?m)^{re.escape(old)}", new, text)
    assert count == 1, f"'{old}' is not one card of the netlist"
    path = Path(folder) / f"{cell}.spice"
    path.write_text(changed)
    _, found = cards_of(path, cell)
    return differences(expected, found)
