"""LNTA schematic writer"""

import sys

from salve import sheet
from salve.sheet import block, junctions, number

WRITER = "salve/lnta_schematic.py"
SUBGROUPS = ("start-up", "input bias replica")
PORTS = (("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"),
         ("outp", "opin"), ("outn", "opin"), ("vcm", "iopin"))
SYMBOL_PINS = (("vdd", 0, -100, "inout"), ("vss", 0, 100, "inout"), ("inp", -100, -40, "in"),
               ("inn", -100, 0, "in"), ("outp", 100, -20, "out"), ("outn", 100, 20, "out"), ("vcm", -100, 40, "inout"))

# Picture of the whole sheet, in schematic units and pixels
AREA = (-420, -620, 4730, 780)
IMAGE = (4400, 1200)


def fet(kind, model, name, x, y, nets, w, l, fingers, flip=0):
    # Draw one device a finger, as Magic extracts them, with the row's junction estimate spread over the fingers
    props = (f"name={name}\nW={number(w)}\nL={number(l)}\nnf=1\nmult={fingers}\n{junctions(fingers)}"
             f"model={model}\nspiceprefix=X\n")
    return (kind, f"sky130_fd_pr/{model}.sym", name, x, y, 0, flip, nets, props)


def nfet(name, x, y, nets, w, l, fingers, flip=0):
    return fet("nfet", "nfet_01v8", name, x, y, nets, w, l, fingers, flip)


def pfet(name, x, y, nets, w, l, fingers, flip=0, model="pfet_01v8"):
    return fet("pfet", model, name, x, y, nets, w, l, fingers, flip)


def resistor(name, x, y, nets, length):
    # Turn the resistor over, because xschem lists its lower pin M first
    props = f"name={name}\nL={number(length)}\nmodel=res_high_po_0p35\nspiceprefix=X\nmult=1\n"
    return ("res", "sky130_fd_pr/res_high_po_0p35.sym", name, x, y, 2, 0, nets, props)


def capacitor(name, x, y, nets, w, l, m, rotation=0):
    props = f"name={name}\nmodel=cap_mim_m3_1\nW={number(w)}\nL={number(l)}\nMF={m}\nspiceprefix=X\n"
    return ("cap", "sky130_fd_pr/cap_mim_m3_1.sym", name, x, y, rotation, 0, nets, props)


# Device placement by group, each transistor as finger width, length and finger count
GROUPS = [
    ("bias reference", 0, [
        pfet("Mref3", 0, -200, "nb1 pb vdd vdd", 4, 4, 4),
        pfet("Mref4", 200, -200, "pb pb vdd vdd", 4, 4, 4),
        nfet("Mref1", 0, 0, "nb1 nb1 vss vss", 4, 1, 4),
        nfet("Mref2", 200, 0, "pb nb1 nr vss", 4, 1, 32),
        resistor("Rref", 220, 160, "nr vss vss", 9.5),
    ]),
    ("start-up", 0, [
        pfet("Mst1", 0, 420, "st vss vdd vdd", 0.42, 4, 1),
        nfet("Mst2", 0, 620, "st nb1 vss vss", 4, 1, 8),
        nfet("Mst3", 200, 620, "pb st vss vss", 0.42, 2, 1),
    ]),
    ("bias distribution", 500, [
        pfet("Mfbb", 500, -200, "vbb pb vdd vdd", 4, 2, 8),
        pfet("Mfbn", 700, -200, "vbn pb vdd vdd", 3, 2, 2),
        pfet("Mfbc", 900, -200, "vbnc pb vdd vdd", 4, 2, 2),
        pfet("Mdpc", 1100, -200, "vbpc vbpc vdd vdd", 1, 2, 1),
        nfet("Mdbb", 500, 0, "vbb vbb vss vss", 2, 2, 2),
        nfet("Mdbn", 700, 0, "vbn vbn vss vss", 2, 1, 2),
        nfet("Mdnc", 900, 0, "vbnc vbnc vss vss", 1, 2, 1),
        nfet("Mfpc", 1100, 0, "vbpc nb1 vss vss", 4, 1, 4),
    ]),
    ("input bias replica", 500, [
        pfet("Mrep1", 500, 220, "rp vbp vdd vdd", 5, 0.5, 4),
        pfet("Mrep3", 500, 420, "vbp vbpc rp vdd", 1.125, 0.25, 2),
        nfet("Mrep4", 500, 620, "vbp vbn vss vss", 2, 1, 2),
        nfet("Mrep2", 700, 420, "rp vbb vss vss", 2, 2, 2),
    ]),
    ("input coupling", 1350, [
        capacitor("Ccp", 1400, -200, "gp inp", 29, 29, 3, rotation=1),
        resistor("Rbp", 1520, -100, "gp vbp vss", 20),
        capacitor("Ccn", 1400, 200, "gn inn", 29, 29, 3, rotation=1),
        resistor("Rbn", 1520, 300, "gn vbp vss", 20),
    ]),
    ("input pair and output stacks", 1750, [
        block("pair", "ccpair_p160", "Xpair", 1820, 0, "dpp dpn gp gn vdd vdd"),
        block("mirror", "mirror_nb", "Xbleed", 1820, 260, "vbbm dpp dpn vss"),
        pfet("Mpcp", 2150, -340, "outp vbpc dpp vdd", 3, 0.25, 6),
        nfet("Mncp", 2150, -140, "outp vbnc snp vss", 4, 0.5, 2),
        pfet("Mpcn", 2150, 140, "outn vbpc dpn vdd", 3, 0.25, 6),
        nfet("Mncn", 2150, 340, "outn vbnc snn vss", 4, 0.5, 2),
        block("mirror", "mirror_ns", "Xsink", 2480, 0, "vbns snp snn vss"),
        nfet("Mcmp", 2480, -240, "snp cmfb vss vss", 1, 0.5, 3),
        nfet("Mcmn", 2480, 240, "snn cmfb vss vss", 1, 0.5, 3),
    ]),
    ("fast common-mode path", 2800, [
        pfet("Mfta", 2930, -420, "ta pb vdd vdd", 4, 2, 4),
        pfet("Msa1", 2800, -200, "cmfbx outp ta vdd", 2, 0.5, 4, model="pfet_01v8_lvt"),
        pfet("Msa2", 3060, -200, "cmfb vcm ta vdd", 2, 0.5, 4, flip=1, model="pfet_01v8_lvt"),
        pfet("Mftb", 2930, 80, "tb pb vdd vdd", 4, 2, 4),
        pfet("Msb1", 2800, 300, "cmfbx outn tb vdd", 2, 0.5, 4, model="pfet_01v8_lvt"),
        pfet("Msb2", 3060, 300, "cmfb vcm tb vdd", 2, 0.5, 4, flip=1, model="pfet_01v8_lvt"),
        nfet("Mcmd", 3300, 0, "cmfb cmfb vss vss", 1, 0.5, 3),
        nfet("Mcmx", 3300, 300, "cmfbx cmfbx vss vss", 1, 0.5, 3),
    ]),
    ("slow common-mode path", 3550, [
        nfet("Mxa", 3550, 200, "cms cmfb vss vss", 0.42, 8, 1),
        nfet("Mxb", 3750, 200, "cmsp cmfbx vss vss", 0.42, 8, 1, flip=1),
        pfet("Mxq", 3550, -100, "cms cmsp vdd vdd", 0.42, 4, 1),
        pfet("Mxp", 3750, -100, "cmsp cmsp vdd vdd", 0.42, 4, 1, flip=1),
        capacitor("Cslow", 3400, 350, "cms vss", 22, 22, 1),
        capacitor("Cslowd", 3400, -300, "vdd cms", 15, 15, 1),
        pfet("Mfbm", 3950, -300, "vbbm pb vdd vdd", 4, 2, 6),
        pfet("Msob", 3950, -100, "vbbm cms vdd vdd", 4, 1, 2),
        pfet("Msos", 4150, -100, "vbns cms vdd vdd", 4, 1, 3),
    ]),
    ("reset level", 4400, [
        resistor("Rtop", 4430, -120, "vdd vcm vss", 70),
        resistor("Rbot", 4430, 120, "vcm vss vss", 29),
        capacitor("Cdec", 4590, 0, "vcm vss", 29, 29, 7),
    ]),
]


def schematic():
    return sheet.schematic("lnta", WRITER, GROUPS, PORTS, SUBGROUPS)


def symbol():
    return sheet.symbol(WRITER, SYMBOL_PINS, "LNTA")


def main(argv=None):
    return sheet.main("lnta", schematic(), symbol(), AREA, IMAGE, argv)


if __name__ == "__main__":
    sys.exit(main())
