v {xschem version=3.4.7 file_version=1.2
* written by salve/lnta_schematic.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 0 -80 0 -100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -75 0 0 0.2 0.2 {}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 5 60 0 0 0.2 0.2 {}
L 4 -80 -40 -100 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
T {inp} -75 -45 0 0 0.2 0.2 {}
L 4 -80 0 -100 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
T {inn} -75 -5 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
T {outp} 75 -25 0 1 0.2 0.2 {}
L 4 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
T {outn} 75 15 0 1 0.2 0.2 {}
L 4 -80 40 -100 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vcm dir=inout}
T {vcm} -75 35 0 0 0.2 0.2 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {@symname} 85 85 0 0 0.2 0.2 {}
T {LNTA} 0 -60 0 0 0.3 0.3 {hcenter=true}
