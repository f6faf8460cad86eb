"""Shared ngspice runner"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "salve.limits.toml"
LIBRARY = Path("sky130A", "libs.tech", "combined", "sky130.lib.spice")

ERROR_LINE = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small|no such vector|not available|no such command|"
                        r"unable to open|could not find|can't find|cannot open|undefined|unknown (?:sub|model|device)|"
                        r"\bfailed!", re.I)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
CARD_WORD = re.compile(r"""[^\s='"{}]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^{}]*\}|[^\s'"{}=]+)|\S+""")
MIM_CELLS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=12")


class SpiceError(Exception):
    """A figure that could not be simulated or read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def __str__(self):
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


def read_corners(path=LIMITS):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            tables = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the corners from {path}: {error}") from None
    if not tables:
        raise SpiceError(f"{path} holds no [[corner]] table")
    corners = []
    for table in tables:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in table]
        if missing:
            raise SpiceError(f"{path}: corner {table.get('name', '?')} lacks {', '.join(missing)}")
        corners.append(Corner(table["name"], table["process"], float(table["vdd"]), float(table["temp"]),
                              table.get("res", "typ"), table.get("cap", "typ")))
    return corners


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def model_cards(process, library=None):
    """The cards of one section of the kit's combined library, with whole paths."""
    library = Path(library or pdk_root() / LIBRARY)
    if not library.is_file():
        raise SpiceError(f"no model library at {library}; set PDK_ROOT to the kit")
    text = library.read_text()
    section = re.search(rf"(?ms)^\.lib\s+{re.escape(process)}\s*$(.*?)^\.endl\b", text)
    if not section:
        raise SpiceError(f"{library} has no section {process}")
    cards = []
    for line in section[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            cards.append(f".include {library.parent / words[1]}")
        elif keyword == ".lib" and len(words) == 3:
            cards += model_cards(words[2], library.parent / words[1])
        elif keyword == ".param":
            cards.append(line.strip())
        else:
            raise SpiceError(f"{library}, section {process}: unexpected card {line.strip()!r}")
    return cards


def corner_cards(corner):
    """The model cards of a corner, with its resistor and capacitor corner in place of the nominal one.

    The kit pairs its passive corners only with typical transistors, so the
    nominal passive files of the process section are swapped for the corner's.
    """
    cards = model_cards(corner.process)
    if (corner.res, corner.cap) == ("typ", "typ"):
        return cards
    swaps = {"parameters_res_nom": f"parameters_res_{corner.res}",
             "parameters_cap_nom": f"parameters_cap_{corner.cap}",
             "res_typical__cap_typical": f"res_{corner.res}__cap_{corner.cap}"}
    swapped = []
    for card in cards:
        for old, new in swaps.items():
            card = card.replace(old, new)
        swapped.append(card)
    for old, new in swaps.items():
        if not any(new in card for card in swapped):
            raise SpiceError(f"{corner}: the {corner.process} section names no {old} to replace")
    for card in swapped:
        if card.startswith(".include") and not Path(card.split(None, 1)[1]).is_file():
            raise SpiceError(f"{corner}: the kit has no {card.split(None, 1)[1]}")
    return swapped


def number(value):
    return f"{value:.12g}"


def run_ngspice(folder, deck, context, name="deck", outputs=()):
    """Run one deck in its own folder and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = shutil.which("ngspice")
    if not program:
        raise SpiceError(f"{context}: ngspice is not on the PATH")

    # Clear earlier results
    for stale in (f"{name}.sp", f"{name}.log", f"{name}.err", *outputs):
        (folder / stale).unlink(missing_ok=True)

    # Run in batch mode with one thread
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), OMP_NUM_THREADS="1")
    done = subprocess.run([program, "-b", f"{name}.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, errors="replace", stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(done.stdout)
    (folder / f"{name}.err").write_text(done.stderr)

    # Refuse any error line, leaving out the echoed title
    lines = (done.stdout + "\n" + done.stderr).splitlines()
    problems = [line.strip() for line in lines if ERROR_LINE.search(line) and not line.startswith("Circuit:")]
    if done.returncode != 0:
        problems.insert(0, f"exit code {done.returncode}")
    if problems:
        shown = "; ".join(dict.fromkeys(problems[:4]))
        raise SpiceError(f"{context}, every figure: ngspice failed ({shown}); see {folder / f'{name}.log'}")
    return done.stdout


def read_values(text, labels, context):
    """The last value that ngspice printed as 'name = number' for each name of labels."""
    printed = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match[1].lower() in labels:
            printed.setdefault(match[1].lower(), []).append(match[2])
    values = {}
    for name, label in labels.items():
        if name not in printed:
            raise SpiceError(f"{context}, {label}: ngspice printed no value for {name}")
        for word in printed[name]:
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SpiceError(f"{context}, {label}: {name} = {word!r} is not a number")
        values[name] = value
    return values


def netlist_lines(text):
    """The cards of a netlist with continuation lines joined and comments dropped."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    lines = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def card_words(line):
    """The words of a card, with every key=value one word, also when its value is a quoted expression."""
    words = []
    for word in CARD_WORD.findall(line):
        key, equals, value = word.partition("=")
        words.append(f"{key.strip()}={value.strip()}" if equals else word)
    return words


def subcircuits(text):
    """{name: [(ports, cards)]} of every .subckt of a netlist, names and nets in lower case."""
    found = {}
    current = None
    for line in netlist_lines(text):
        words = card_words(line.lower())
        if words[0] == ".subckt" and len(words) > 1:
            current = (tuple(word for word in words[2:] if "=" not in word), [])
            found.setdefault(words[1], []).append(current)
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current[1].append(words)
    return found


def subcircuit(path, cell, where):
    """(ports, cards) of the one .subckt cell of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{where}: no netlist at {path}")
    text = path.read_text(errors="replace")
    found = subcircuits(text)
    mine = found.get(cell.lower(), [])
    if not mine:
        raise SpiceError(f"{where}: {path} has no .subckt {cell} (subcircuits found: {', '.join(found) or 'none'})")
    if len(mine) > 1:
        raise SpiceError(f"{where}: {path} defines .subckt {cell} {len(mine)} times")
    if not re.search(r"(?im)^\s*\.ends\b", text):
        raise SpiceError(f"{where}: {path} has no .ends")
    return mine[0]


def capacitors_between(cells, cell, plates, instance="xdut"):
    """ngspice names of the MIM units, and of the plain capacitors, between two nets of cell.

    cells is what subcircuits() read; cell is instanced as instance. The
    search goes down the hierarchy, and the pieces of an extracted net
    (NET__2) belong to the net.
    """
    plates = {plate.lower() for plate in plates}
    units, plain = [], []

    def visit(name, prefix, outside, depth):
        if depth > 20:
            raise SpiceError(f"{cell}: the hierarchy under {prefix} is more than 20 levels deep")
        ports, cards = cells[name][0]
        local = dict(zip(ports, outside))

        def resolve(net):
            return local.get(net, prefix + net).split("__", 1)[0]

        for words in cards:
            card = words[0]
            if card.startswith("c") and len(words) >= 3:
                if {resolve(words[1]), resolve(words[2])} == plates:
                    plain.append(f"@c.{instance}.{prefix}{card}[capacitance]")
            elif card.startswith("x"):
                positional = [word for word in words[1:] if "=" not in word]
                child = positional[-1]
                pins = [resolve(net) for net in positional[:-1]]
                if child in MIM_CELLS:
                    if set(pins[:2]) != plates:
                        continue
                    scaled = [word for word in words[1:] if word.split("=")[0] in ("m", "mult", "mf")
                              and word.split("=")[1] not in ("1", "1.0")]
                    if scaled:
                        raise SpiceError(f"{cell}: the MIM device {prefix}{card} has {scaled[0]}, "
                                         f"which the capacitance reading does not count")
                    units.append(f"@c.{instance}.{prefix}{card}.c1[capacitance]")
                elif child in cells:
                    visit(child, f"{prefix}{card}.", pins, depth + 1)

    if cell not in cells:
        raise SpiceError(f"no .subckt {cell} in the netlist")
    visit(cell, "", cells[cell][0][0], 0)
    return units, plain
