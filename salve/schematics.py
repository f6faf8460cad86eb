"""xschem views of the MIM arrays"""

import argparse
import sys
from pathlib import Path

from salve.cells import ARRAYS
from salve.mimarray import DUMMY, RING

VERSION = "v {xschem version=3.4.7 file_version=1.2}"
PITCH = 120
PER_ROW = 12


def ports(options):
    names = []
    for group in options["groups"]:
        names += [f"{group}_top", f"{group}_bot"]
    return names + [DUMMY, RING]


def devices(options):
    """(instance, top net, bottom net) of every unit, dummies last."""
    rows, cols = options["rows"], options["cols"]
    out = []
    for group, count in options["groups"].items():
        top, bot = f"{group}_top", f"{group}_bot"
        flipped = count // 2 if group in options["split"] else 0
        out += [(f"X{group.upper()}1_{index}", top, bot) for index in range(count - flipped)]
        out += [(f"X{group.upper()}2_{index}", bot, top) for index in range(flipped)]
    dummies = (rows + 2) * (cols + 2) - sum(options["groups"].values())
    out += [(f"XD_{index}", DUMMY, DUMMY) for index in range(dummies)]
    return out


def schematic(name, options):
    lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{name}}} -380 -280 0 0 0.6 0.6 {{}}",
             f"T {{written by salve/schematics.py from ARRAYS in salve/cells.py}} -380 -230 0 0 0.3 0.3 {{}}"]
    parts = []
    for index, (instance, top, bot) in enumerate(devices(options)):
        x = (index % PER_ROW) * PITCH
        y = (index // PER_ROW) * 2 * PITCH
        lines += [f"N {x} {y - 30} {x} {y - 60} {{lab={top}}}", f"N {x} {y + 30} {x} {y + 60} {{lab={bot}}}"]
        parts += [f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={instance}\nmodel=cap_mim_m3_1\n"
                  f"W={options['w']:g}\nL={options['l']:g}\nMF=1\nspiceprefix=X\n}}",
                  f"C {{devices/lab_pin.sym}} {x} {y - 60} 0 0 {{name=lt{index} lab={top}}}",
                  f"C {{devices/lab_pin.sym}} {x} {y + 60} 0 0 {{name=lb{index} lab={bot}}}"]
    for index, port in enumerate(ports(options)):
        parts.append(f"C {{devices/iopin.sym}} -360 {-160 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    return "\n".join(lines + parts) + "\n"


def symbol(name, options):
    names = ports(options)
    height = 20 * len(names) + 20
    caption = " + ".join(f"{count}" for count in options["groups"].values()) + " MIM"
    lines = [VERSION, "G {}", 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 -{height} 60 -{height} {{}}", f"L 4 60 -{height} 60 {height} {{}}",
             f"L 4 -60 {height} 60 {height} {{}}", f"L 4 -60 -{height} -60 {height} {{}}"]
    for index, port in enumerate(names):
        y = -height + 20 + 40 * index
        lines += [f"L 4 -80 {y} -60 {y} {{}}", f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}",
                  f"T {{{port}}} -55 {y - 5} 0 0 0.2 0.2 {{}}"]
    lines += [f"T {{@name}} 65 -{height + 20} 0 0 0.2 0.2 {{}}", f"T {{@symname}} 65 {height + 5} 0 0 0.2 0.2 {{}}",
              f"T {{{caption}}} 0 -{height - 5} 0 0 0.2 0.2 {{hcenter=true}}"]
    return "\n".join(lines) + "\n"


def views():
    """{file name: text} of every array's schematic and symbol."""
    out = {}
    for name, options in ARRAYS.items():
        out[f"{name}.sch"] = schematic(name, options)
        out[f"{name}.sym"] = symbol(name, options)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the xschem schematic and symbol of each MIM array")
    parser.add_argument("folder", nargs="?", default="xschem")
    args = parser.parse_args(argv)
    for file, text in views().items():
        path = Path(args.folder) / file
        path.write_text(text)
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
