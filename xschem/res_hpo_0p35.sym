v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -80 0 -40 {}
L 4 0 40 0 80 {}
L 4 -80 0 -30 0 {}
L 4 0 -40 15 -30 {}
L 4 15 -30 -15 -15 {}
L 4 -15 -15 15 0 {}
L 4 15 0 -15 15 {}
L 4 -15 15 15 30 {}
L 4 15 30 0 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=p dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=m dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=b dir=inout}
T {p} 5 -75 0 0 0.2 0.2 {}
T {m} 5 60 0 0 0.2 0.2 {}
T {b} -75 -15 0 0 0.2 0.2 {}
T {@name} 25 -60 0 0 0.2 0.2 {}
T {@symname} 25 45 0 0 0.2 0.2 {}
T {0.35 x 20 um x 2} 25 -10 0 0 0.2 0.2 {}
