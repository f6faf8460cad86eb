v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 -60 140 60 140 {}
L 4 -60 -140 -60 140 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=a_top dir=inout}
T {a_top} -55 -125 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=a_bot dir=inout}
T {a_bot} -55 -85 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=b_top dir=inout}
T {b_top} -55 -45 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=b_bot dir=inout}
T {b_bot} -55 -5 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=dummy dir=inout}
T {dummy} -55 35 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=vss dir=inout}
T {vss} -55 75 0 0 0.2 0.2 {}
T {@name} 65 -160 0 0 0.2 0.2 {}
T {@symname} 65 145 0 0 0.2 0.2 {}
T {10 + 10 MIM} 0 -135 0 0 0.2 0.2 {hcenter=true}
