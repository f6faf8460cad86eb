v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
B 5 77.5 -22.5 82.5 -17.5 {name=da dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=db dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ga dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=gb dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=s dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=body dir=inout}
T {da} 55 -25 0 1 0.2 0.2 {}
T {db} 55 15 0 1 0.2 0.2 {}
T {ga} -55 -25 0 0 0.2 0.2 {}
T {gb} -55 15 0 0 0.2 0.2 {}
T {s} 5 -55 0 0 0.2 0.2 {}
T {body} 5 45 0 0 0.2 0.2 {}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} 65 65 0 0 0.2 0.2 {}
T {p lvt 8/0.5} 0 -40 0 0 0.2 0.2 {hcenter=true}
