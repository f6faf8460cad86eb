"""xschem sheet drawing"""

import argparse
import re
import shutil
import subprocess
from pathlib import Path

STUB = 20
JOIN = 160
SPREAD = 300

# Pin offsets and stub directions of each symbol, unrotated
PINS = {
    "nfet": {"d": (20, -30, 0, -1), "g": (-20, 0, -1, 0), "s": (20, 30, 0, 1), "b": (20, 0, 1, 0)},
    "pfet": {"d": (20, 30, 0, 1), "g": (-20, 0, -1, 0), "s": (20, -30, 0, -1), "b": (20, 0, 1, 0)},
    "res": {"m": (0, 30, 0, 1), "p": (0, -30, 0, -1), "b": (-20, 0, -1, 0)},
    "cap": {"top": (0, -30, 0, -1), "bot": (0, 30, 0, 1)},
    "pair": {"da": (80, -20, 1, 0), "db": (80, 20, 1, 0), "ga": (-80, -20, -1, 0), "gb": (-80, 20, -1, 0),
             "s": (0, -80, 0, -1), "body": (0, 80, 0, 1)},
    "mirror": {"in": (-80, 0, -1, 0), "out1": (80, -20, 1, 0), "out2": (80, 20, 1, 0), "rail": (0, 80, 0, 1)},
    "switch": {"a": (-80, 0, -1, 0), "b": (80, 0, 1, 0), "en": (-80, 40, -1, 0), "vdd": (0, -80, 0, -1),
               "vss": (0, 80, 0, 1)},
    "lnta": {"vdd": (0, -100, 0, -1), "vss": (0, 100, 0, 1), "inp": (-100, -40, -1, 0), "inn": (-100, 0, -1, 0),
             "outp": (100, -20, 1, 0), "outn": (100, 20, 1, 0), "vcm": (-100, 40, -1, 0)},
    "array": {"a_top": (-80, -120, -1, 0), "a_bot": (-80, -80, -1, 0), "b_top": (-80, -40, -1, 0),
              "b_bot": (-80, 0, -1, 0), "dummy": (-80, 40, -1, 0), "vss": (-80, 80, -1, 0)},
}

# Pin order of each reference card
ORDER = {"nfet": "d g s b", "pfet": "d g s b", "res": "m p b", "cap": "top bot",
         "pair": "da db ga gb s body", "mirror": "in out1 out2 rail", "switch": "a b en vdd vss",
         "lnta": "vdd vss inp inn outp outn vcm", "array": "a_top a_bot b_top b_bot dummy vss"}


def number(value):
    return f"{value:g}"


def version(writer):
    return f"v {{xschem version=3.4.7 file_version=1.2\n* written by {writer}\n}}"


def junctions(fingers):
    """Instance properties that spread the kit symbol's junction estimate for one row of fingers over its fingers.

    The symbol's template gives one device of nf fingers and total width W the areas and perimeters of its shared
    columns. Here every finger is its own device of width W, so each takes 1/fingers of that total.
    """
    if fingers == 1:
        return ""
    return (f"ad=\"'int(({fingers}+1)/2) * W * 0.29 / {fingers}'\"\n"
            f"as=\"'int(({fingers}+2)/2) * W * 0.29 / {fingers}'\"\n"
            f"pd=\"'2 * int(({fingers}+1)/2) * (W + 0.29) / {fingers}'\"\n"
            f"ps=\"'2 * int(({fingers}+2)/2) * (W + 0.29) / {fingers}'\"\n")


def block(kind, cell, name, x, y, nets):
    return (kind, f"{cell}.sym", name, x, y, 0, 0, nets, f"name={name}")


def place(rotation, flip, dx, dy):
    """A symbol offset turned by the instance's flip and rotation, as xschem does."""
    if flip:
        dx = -dx
    return {0: (dx, dy), 1: (-dy, dx), 2: (-dx, -dy), 3: (dy, -dx)}[rotation]


def label(x, y, direction, net):
    """A lab_pin whose text runs along direction, away from the device."""
    rotation, flip = {(-1, 0): (0, 0), (1, 0): (0, 1), (0, -1): (1, 0), (0, 1): (3, 0)}[direction]
    return f"C {{devices/lab_pin.sym}} {x} {y} {rotation} {flip} {{name=l# lab={net}}}"


def stubs(devices):
    """(net, start, end, direction) of the short wire out of every pin."""
    out = []
    for kind, _, _, x, y, rotation, flip, nets, _ in devices:
        names = ORDER[kind].split()
        if len(names) != len(nets.split()):
            raise ValueError(f"a {kind} takes the nets '{ORDER[kind]}', not '{nets}'")
        for pin, net in zip(names, nets.split()):
            px, py, sx, sy = PINS[kind][pin]
            px, py = place(rotation, flip, px, py)
            sx, sy = place(rotation, flip, sx, sy)

            # Keep a body label clear of the kit symbol's size text
            length = 2 * STUB if pin == "b" and kind in ("nfet", "pfet") else STUB
            start = (x + px, y + py)
            out.append((net, start, (start[0] + sx * length, start[1] + sy * length), (sx, sy)))
    return out


def buses(wires):
    """{net: stubs} of the nets whose stubs meet from above and below, close enough to draw as wires."""
    out = {}
    for net in sorted({wire[0] for wire in wires}):
        down = [wire for wire in wires if wire[0] == net and wire[3] == (0, 1)]
        up = [wire for wire in wires if wire[0] == net and wire[3] == (0, -1)]
        if not down or not up:
            continue
        xs = [wire[2][0] for wire in down + up]
        ys = [wire[2][1] for wire in down + up]
        facing = max(wire[2][1] for wire in down) < min(wire[2][1] for wire in up)
        if facing and max(ys) - min(ys) <= JOIN and max(xs) - min(xs) <= SPREAD:
            out[net] = down + up
    return out


def schematic(name, writer, groups, ports, subgroups=(), titles=-560):
    """A sheet of placed groups, each pin wired to a short stub with a net label, and the ports in order.

    groups is a list of (title, left edge, devices), ports a list of (port, pin symbol).
    """
    lines = [version(writer), "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name}}} -380 -280 0 0 0.6 0.6 {{}}",
             f"T {{written by {writer}}} -380 -230 0 0 0.3 0.3 {{}}"]
    parts = []
    for title, left, devices in groups:
        top = min(device[4] for device in devices) - 140 if title in subgroups else titles
        lines.append(f"T {{{title}}} {left - 40} {top} 0 0 0.4 0.4 {{}}")
        parts += [f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{props}}}"
                  for _, symbol, _, x, y, rotation, flip, _, props in devices]
        wires = stubs(devices)
        lines += [f"N {start[0]} {start[1]} {end[0]} {end[1]} {{lab={net}}}" for net, start, end, _ in wires]

        # Draw the stubs that meet as wires, with one label at the right end
        joined = buses(wires)
        for net, members in joined.items():
            lowest = max(wire[2][1] for wire in members if wire[3] == (0, 1))
            highest = min(wire[2][1] for wire in members if wire[3] == (0, -1))
            level = (lowest + highest) // 20 * 10
            xs = sorted({wire[2][0] for wire in members})
            lines += [f"N {x} {y} {x} {level} {{lab={net}}}" for _, _, (x, y), _ in members]
            lines += [f"N {first} {level} {second} {level} {{lab={net}}}" for first, second in zip(xs, xs[1:])]
            parts.append(label(xs[-1], level, (1, 0), net))
        drawn = {wire for members in joined.values() for wire in members}
        for wire in wires:
            if wire not in drawn:
                net, _, (x, y), direction = wire
                parts.append(label(x, y, direction, net))

    # Number the labels
    numbers = iter(range(1, len(parts) + 1))
    parts = [re.sub("name=l#", lambda _: f"name=l{next(numbers)}", part) for part in parts]

    # Add the ports in subckt order
    for index, (port, kind) in enumerate(ports):
        x = -300 if kind == "ipin" else -360
        parts.append(f"C {{devices/{kind}.sym}} {x} {-160 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines + parts) + "\n"


def symbol(writer, pins, caption, width=80, height=80):
    """A box symbol with a pin on its edge for each (port, x, y, direction); x or y of zero puts it on the top or
    bottom edge."""
    lines = [version(writer), "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -{width} -{height} {width} -{height} {{}}", f"L 4 {width} -{height} {width} {height} {{}}",
             f"L 4 -{width} {height} {width} {height} {{}}", f"L 4 -{width} -{height} -{width} {height} {{}}"]
    for port, x, y, direction in pins:
        if x:
            edge = width if x > 0 else -width
            lines.append(f"L 4 {edge} {y} {x} {y} {{}}")
            text = f"T {{{port}}} {edge - 5} {y - 5} 0 1 0.2 0.2 {{}}" if x > 0 else \
                f"T {{{port}}} {edge + 5} {y - 5} 0 0 0.2 0.2 {{}}"
        else:
            edge = height if y > 0 else -height
            lines.append(f"L 4 0 {edge} 0 {y} {{}}")
            text = f"T {{{port}}} 5 {edge - 20 if y > 0 else edge + 5} 0 0 0.2 0.2 {{}}"
        lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}", text]
    lines += [f"T {{@name}} {width + 5} -{height + 20} 0 0 0.2 0.2 {{}}",
              f"T {{@symname}} {width + 5} {height + 5} 0 0 0.2 0.2 {{}}",
              f"T {{{caption}}} 0 -{height - 20} 0 0 0.3 0.3 {{hcenter=true}}"]
    return "\n".join(lines) + "\n"


def render(schematic_path, png, root, area, image):
    """Print a schematic to a PNG with xschem under a virtual display."""
    for tool in ("xvfb-run", "xschem"):
        if not shutil.which(tool):
            raise SystemExit(f"error: {tool} is not on the PATH, so {png} cannot be rendered")
    left, top, right, bottom = area
    command = (f"xschem build_colors; xschem print png {png} {image[0]} {image[1]} {left} {top} {right} {bottom}; "
               "exit")
    done = subprocess.run(["xvfb-run", "-a", "xschem", "--rcfile", "xschem/xschemrc", "-q",
                           "--tcl", "set undo_type memory; set bespice_listen_port {}; set dark_colorscheme 0",
                           "--command", command, str(schematic_path)],
                          cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    if done.returncode or not Path(png).is_file():
        raise SystemExit(f"error: xschem did not render {png}\n{done.stdout}{done.stderr}")


def write(folder, name, schematic_text, symbol_text, png=None, root=None, area=None, image=None):
    """Write a cell's schematic and symbol, and render the schematic when png is given."""
    for file, text in ((f"{name}.sch", schematic_text), (f"{name}.sym", symbol_text)):
        path = Path(folder) / file
        path.write_text(text)
        print(f"wrote {path}")
    if png:
        png = Path(png).resolve()
        png.unlink(missing_ok=True)
        render(Path(folder).resolve() / f"{name}.sch", png, root, area, image)
        print(f"rendered {png}")


def main(name, schematic_text, symbol_text, area, image, argv=None):
    """Command line of a cell's writer: the folder of the views and an optional picture."""
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description=f"write the xschem schematic and symbol of {name}")
    parser.add_argument("folder", nargs="?", default=str(root / "xschem"))
    parser.add_argument("--png", help="also render the schematic to this PNG file")
    args = parser.parse_args(argv)
    write(args.folder, name, schematic_text, symbol_text, args.png, root, area, image)
    return 0
