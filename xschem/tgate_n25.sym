v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -10 20 -10 {}
L 4 -20 10 20 10 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=b dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=en dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {a} -55 -5 0 0 0.2 0.2 {}
T {b} 55 -5 0 1 0.2 0.2 {}
T {en} -55 35 0 0 0.2 0.2 {}
T {vdd} 5 -55 0 0 0.2 0.2 {}
T {vss} 5 45 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} 65 65 0 0 0.2 0.2 {}
T {n 25} 0 -40 0 0 0.2 0.2 {hcenter=true}
