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
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out1 dir=out}
B 5 77.5 17.5 82.5 22.5 {name=out2 dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=rail dir=inout}
T {in} -55 -5 0 0 0.2 0.2 {}
T {out1} 55 -25 0 1 0.2 0.2 {}
T {out2} 55 15 0 1 0.2 0.2 {}
T {rail} 5 45 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} 65 65 0 0 0.2 0.2 {}
T {1:8:8} 0 -40 0 0 0.2 0.2 {hcenter=true}
