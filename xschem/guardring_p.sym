v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 -25 -25 25 -25 {}
L 4 25 -25 25 25 {}
L 4 -25 25 25 25 {}
L 4 -25 -25 -25 25 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ring dir=inout}
T {ring} -63 -18 0 0 0.2 0.2 {}
T {p+} 0 -5 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -55 0 0 0.2 0.2 {}
T {@symname} 45 45 0 0 0.2 0.2 {}
