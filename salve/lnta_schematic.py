"""LNTA schematic writer"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

VERSION = "v {xschem version=3.4.7 file_version=1.2\n* written by salve/lnta_schematic.py\n}"
STUB = 20
JOIN = 160
SPREAD = 300
TITLES = -560
SUBGROUPS = ("start-up", "input bias replica")
PORTS = (("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"),
         ("outp", "opin"), ("outn", "opin"), ("vcm", "iopin"))
SYMBOL_PINS = (("vdd", 0, -100, "inout"), ("vss", 0, 100, "inout"), ("inp", -100, -40, "in"),
               ("inn", -100, 0, "in"), ("outp", 100, -20, "out"), ("outn", 100, 20, "out"), ("vcm", -100, 40, "inout"))

# Picture of the whole sheet, in schematic units and pixels
AREA = (-420, -620, 3880, 780)
IMAGE = (3600, 1200)

# Pin offsets and stub directions of each symbol, unrotated
PINS = {
    "nfet": {"d": (20, -30, 0, -1), "g": (-20, 0, -1, 0), "s": (20, 30, 0, 1), "b": (20, 0, 1, 0)},
    "pfet": {"d": (20, 30, 0, 1), "g": (-20, 0, -1, 0), "s": (20, -30, 0, -1), "b": (20, 0, 1, 0)},
    "res": {"m": (0, 30, 0, 1), "p": (0, -30, 0, -1), "b": (-20, 0, -1, 0)},
    "cap": {"top": (0, -30, 0, -1), "bot": (0, 30, 0, 1)},
    "pair": {"da": (80, -20, 1, 0), "db": (80, 20, 1, 0), "ga": (-80, -20, -1, 0), "gb": (-80, 20, -1, 0),
             "s": (0, -80, 0, -1), "body": (0, 80, 0, 1)},
    "mirror": {"in": (-80, 0, -1, 0), "out1": (80, -20, 1, 0), "out2": (80, 20, 1, 0), "rail": (0, 80, 0, 1)},
}

# Pin order of each reference card
ORDER = {"nfet": "d g s b", "pfet": "d g s b", "res": "m p b", "cap": "top bot",
         "pair": "da db ga gb s body", "mirror": "in out1 out2 rail"}


def number(value):
    return f"{value:g}"


def fet(kind, model, name, x, y, nets, w, l, m, flip=0):
    props = f"name={name}\nW={number(w)}\nL={number(l)}\nnf=1\nmult={m}\nmodel={model}\nspiceprefix=X\n"
    return (kind, f"sky130_fd_pr/{model}.sym", name, x, y, 0, flip, nets, props)


def nfet(name, x, y, nets, w, l, m, flip=0):
    return fet("nfet", "nfet_01v8", name, x, y, nets, w, l, m, flip)


def pfet(name, x, y, nets, w, l, m, flip=0, model="pfet_01v8"):
    return fet("pfet", model, name, x, y, nets, w, l, m, flip)


def resistor(name, x, y, nets, length):
    # Turn the resistor over, because xschem lists its lower pin M first
    props = f"name={name}\nL={number(length)}\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1\n"
    return ("res", "sky130_fd_pr/res_high_po_0p35.sym", name, x, y, 2, 0, nets, props)


def capacitor(name, x, y, nets, w, l, m, rotation=0):
    props = f"name={name}\nmodel=cap_mim_m3_1\nW={number(w)}\nL={number(l)}\nMF={m}\nspiceprefix=X\n"
    return ("cap", "sky130_fd_pr/cap_mim_m3_1.sym", name, x, y, rotation, 0, nets, props)


def block(kind, cell, name, x, y, nets):
    return (kind, f"{cell}.sym", name, x, y, 0, 0, nets, f"name={name}")


# Device placement by group
GROUPS = [
    ("bias reference", 0, [
        pfet("Mref3", 0, -200, "nb1 pb vdd vdd", 4, 1, 2),
        pfet("Mref4", 200, -200, "pb pb vdd vdd", 4, 1, 2),
        nfet("Mref1", 0, 0, "nb1 nb1 vss vss", 4, 1, 4),
        nfet("Mref2", 200, 0, "pb nb1 nr vss", 4, 1, 32),
        resistor("Rref", 220, 160, "nr vss vss", 8),
    ]),
    ("start-up", 0, [
        pfet("Mst1", 0, 420, "st vss vdd vdd", 0.42, 4, 1),
        nfet("Mst2", 0, 620, "st nb1 vss vss", 4, 1, 8),
        nfet("Mst3", 200, 620, "pb st vss vss", 0.42, 2, 1),
    ]),
    ("bias distribution", 500, [
        pfet("Mfbb", 500, -200, "vbb pb vdd vdd", 4, 1, 8),
        pfet("Mfbn", 700, -200, "vbn pb vdd vdd", 4, 1, 3),
        pfet("Mfbc", 900, -200, "vbnc pb vdd vdd", 4, 1, 2),
        pfet("Mdpc", 1100, -200, "vbpc vbpc vdd vdd", 1, 2, 1),
        nfet("Mdnc", 900, 0, "vbnc vbnc vss vss", 1, 2, 1),
        nfet("Mfpc", 1100, 0, "vbpc nb1 vss vss", 4, 1, 4),
    ]),
    ("input bias replica", 500, [
        pfet("Mrep1", 500, 220, "rp vbp vdd vdd", 5, 0.5, 2),
        pfet("Mrep3", 500, 420, "vbp vbpc rp vdd", 1.5, 0.5, 1),
        nfet("Mrep4", 500, 620, "vbp vbn vss vss", 2, 1, 1),
        nfet("Mrep2", 700, 420, "rp vbb vss vss", 2, 2, 1),
    ]),
    ("input coupling", 1350, [
        capacitor("Ccp", 1400, -200, "gp inp", 29, 29, 3, rotation=1),
        resistor("Rbp", 1520, -100, "gp vbp vss", 20),
        capacitor("Ccn", 1400, 200, "gn inn", 29, 29, 3, rotation=1),
        resistor("Rbn", 1520, 300, "gn vbp vss", 20),
    ]),
    ("input pair and output stacks", 1750, [
        block("pair", "ccpair_p160", "Xpair", 1820, 0, "dpp dpn gp gn vdd vdd"),
        block("mirror", "mirror_nb", "Xbleed", 1820, 260, "vbb dpp dpn vss"),
        pfet("Mpcp", 2150, -340, "outp vbpc dpp vdd", 4, 0.5, 6),
        nfet("Mncp", 2150, -140, "outp vbnc snp vss", 4, 0.5, 2),
        pfet("Mpcn", 2150, 140, "outn vbpc dpn vdd", 4, 0.5, 6),
        nfet("Mncn", 2150, 340, "outn vbnc snn vss", 4, 0.5, 2),
        block("mirror", "mirror_ns", "Xsink", 2480, 0, "vbn snp snn vss"),
        nfet("Mcmp", 2480, -240, "snp cmfb vss vss", 1, 0.5, 4),
        nfet("Mcmn", 2480, 240, "snn cmfb vss vss", 1, 0.5, 4),
    ]),
    ("common-mode feedback", 2800, [
        pfet("Mfta", 2930, -420, "ta pb vdd vdd", 4, 1, 4),
        pfet("Msa1", 2800, -200, "vss outp ta vdd", 2, 0.5, 4, model="pfet_01v8_lvt"),
        pfet("Msa2", 3060, -200, "cmfb vcm ta vdd", 2, 0.5, 4, flip=1, model="pfet_01v8_lvt"),
        pfet("Mftb", 2930, 80, "tb pb vdd vdd", 4, 1, 4),
        pfet("Msb1", 2800, 300, "vss outn tb vdd", 2, 0.5, 4, model="pfet_01v8_lvt"),
        pfet("Msb2", 3060, 300, "cmfb vcm tb vdd", 2, 0.5, 4, flip=1, model="pfet_01v8_lvt"),
        nfet("Mcmd", 3300, 0, "cmfb cmfb vss vss", 1, 0.5, 3),
    ]),
    ("reset level", 3550, [
        resistor("Rtop", 3580, -120, "vdd vcm vss", 70),
        resistor("Rbot", 3580, 120, "vcm vss vss", 29),
        capacitor("Cdec", 3740, 0, "vcm vss", 29, 29, 7),
    ]),
]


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
        for pin, net in zip(ORDER[kind].split(), nets.split()):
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


def schematic():
    lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {lnta} -380 -280 0 0 0.6 0.6 {}",
             "T {written by salve/lnta_schematic.py} -380 -230 0 0 0.3 0.3 {}"]
    parts = []
    for title, left, devices in GROUPS:
        top = min(device[4] for device in devices) - 140 if title in SUBGROUPS else TITLES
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
    for index, (port, kind) in enumerate(PORTS):
        x = -300 if kind == "ipin" else -360
        parts.append(f"C {{devices/{kind}.sym}} {x} {-160 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines + parts) + "\n"


def symbol():
    lines = [VERSION, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "L 4 -80 -80 80 -80 {}", "L 4 80 -80 80 80 {}", "L 4 -80 80 80 80 {}", "L 4 -80 -80 -80 80 {}"]
    for port, x, y, direction in SYMBOL_PINS:
        if x:
            edge = 80 if x > 0 else -80
            lines.append(f"L 4 {edge} {y} {x} {y} {{}}")
            text = f"T {{{port}}} {edge - 5} {y - 5} 0 1 0.2 0.2 {{}}" if x > 0 else \
                f"T {{{port}}} {edge + 5} {y - 5} 0 0 0.2 0.2 {{}}"
        else:
            edge = 80 if y > 0 else -80
            lines.append(f"L 4 0 {edge} 0 {y} {{}}")
            text = f"T {{{port}}} 5 {edge - 20 if y > 0 else edge + 5} 0 0 0.2 0.2 {{}}"
        lines += [f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}", text]
    lines += ["T {@name} 85 -100 0 0 0.2 0.2 {}", "T {@symname} 85 85 0 0 0.2 0.2 {}",
              "T {LNTA} 0 -60 0 0 0.3 0.3 {hcenter=true}"]
    return "\n".join(lines) + "\n"


def render(schematic_path, png, root):
    """Print the schematic to a PNG with xschem under a virtual display."""
    for tool in ("xvfb-run", "xschem"):
        if not shutil.which(tool):
            raise SystemExit(f"error: {tool} is not on the PATH, so {png} cannot be rendered")
    left, top, right, bottom = AREA
    command = (f"xschem build_colors; xschem print png {png} {IMAGE[0]} {IMAGE[1]} {left} {top} {right} {bottom}; "
               "exit")
    done = subprocess.run(["xvfb-run", "-a", "xschem", "--rcfile", "xschem/xschemrc", "-q",
                           "--tcl", "set undo_type memory; set bespice_listen_port {}; set dark_colorscheme 0",
                           "--command", command, str(schematic_path)],
                          cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    if done.returncode or not Path(png).is_file():
        raise SystemExit(f"error: xschem did not render {png}\n{done.stdout}{done.stderr}")


def main(argv=None):
    root = Path(__file__).resolve().parent.parent
    parser = argparse.ArgumentParser(description="write the xschem schematic and symbol of the LNTA")
    parser.add_argument("folder", nargs="?", default=str(root / "xschem"))
    parser.add_argument("--png", help="also render the schematic to this PNG file")
    args = parser.parse_args(argv)
    for file, text in (("lnta.sch", schematic()), ("lnta.sym", symbol())):
        path = Path(args.folder) / file
        path.write_text(text)
        print(f"wrote {path}")

    if args.png:
        png = Path(args.png).resolve()
        png.unlink(missing_ok=True)
        render(Path(args.folder).resolve() / "lnta.sch", png, root)
        print(f"rendered {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
