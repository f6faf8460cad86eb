v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_hpo_0p35} -380 -280 0 0 0.6 0.6 {}
N 0 -120 0 -90 {lab=p}
N 0 -30 0 30 {lab=n1}
N 0 90 0 120 {lab=m}
N -20 -60 -60 -60 {lab=b}
N -20 60 -60 60 {lab=b}
N -60 -60 -60 60 {lab=b}
N -60 0 -100 0 {lab=b}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=p}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=m}
C {devices/iopin.sym} -360 -80 0 0 {name=p3 lab=b}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -60 0 0 {name=R1
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 60 0 0 {name=R2
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 0 -120 1 0 {name=l1 lab=p}
C {devices/lab_pin.sym} 0 120 3 0 {name=l2 lab=m}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 lab=b}
