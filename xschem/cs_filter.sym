v {xschem version=3.4.7 file_version=1.2
* written by salve/cs_filter_schematic.py
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -220 100 -220 {}
L 4 100 -220 100 220 {}
L 4 -100 220 100 220 {}
L 4 -100 -220 -100 220 {}
L 4 0 -220 0 -240 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=vdd dir=inout}
T {vdd} 5 -215 0 0 0.2 0.2 {}
L 4 0 220 0 240 {}
B 5 -2.5 237.5 2.5 242.5 {name=vss dir=inout}
T {vss} 5 200 0 0 0.2 0.2 {}
L 4 -100 -180 -120 -180 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=inp dir=in}
T {inp} -95 -185 0 0 0.2 0.2 {}
L 4 -100 -140 -120 -140 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=inn dir=in}
T {inn} -95 -145 0 0 0.2 0.2 {}
L 4 -100 -100 -120 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=pha_p dir=in}
T {pha_p} -95 -105 0 0 0.2 0.2 {}
L 4 -100 -60 -120 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=pha_n dir=in}
T {pha_n} -95 -65 0 0 0.2 0.2 {}
L 4 -100 -20 -120 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=phb_p dir=in}
T {phb_p} -95 -25 0 0 0.2 0.2 {}
L 4 -100 20 -120 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=phb_n dir=in}
T {phb_n} -95 15 0 0 0.2 0.2 {}
L 4 -100 60 -120 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=rsta dir=in}
T {rsta} -95 55 0 0 0.2 0.2 {}
L 4 -100 100 -120 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=rstb dir=in}
T {rstb} -95 95 0 0 0.2 0.2 {}
L 4 -100 140 -120 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=rda dir=in}
T {rda} -95 135 0 0 0.2 0.2 {}
L 4 -100 180 -120 180 {}
B 5 -122.5 177.5 -117.5 182.5 {name=rdb dir=in}
T {rdb} -95 175 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
T {outp} 95 -25 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
T {outn} 95 15 0 1 0.2 0.2 {}
T {@name} 105 -240 0 0 0.2 0.2 {}
T {@symname} 105 225 0 0 0.2 0.2 {}
T {charge-sampling filter} 0 -200 0 0 0.3 0.3 {hcenter=true}
