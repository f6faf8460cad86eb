v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guardring_p} -380 -280 0 0 0.6 0.6 {}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=ring}
