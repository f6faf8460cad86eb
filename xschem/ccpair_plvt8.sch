v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ccpair_plvt8} -380 -280 0 0 0.6 0.6 {}
N 140 -100 140 -60 {lab=s}
N 20 -60 140 -60 {lab=s}
N 140 -60 260 -60 {lab=s}
N 20 -60 20 -30 {lab=s}
N 260 -60 260 -30 {lab=s}
N 20 0 140 0 {lab=body}
N 140 0 260 0 {lab=body}
N 140 0 140 100 {lab=body}
N 20 30 20 100 {lab=da}
N 260 30 260 100 {lab=db}
N -60 0 -20 0 {lab=ga}
N 300 0 340 0 {lab=gb}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=da}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=db}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=ga}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=gb}
C {devices/iopin.sym} -360 0 0 0 {name=p5 lab=s}
C {devices/iopin.sym} -360 40 0 0 {name=p6 lab=body}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M_a
W=1
L=0.5
nf=1
mult=8
ad="'int((8+1)/2) * W * 0.29 / 8'"
as="'int((8+2)/2) * W * 0.29 / 8'"
pd="'2 * int((8+1)/2) * (W + 0.29) / 8'"
ps="'2 * int((8+2)/2) * (W + 0.29) / 8'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 0 0 1 {name=M_b
W=1
L=0.5
nf=1
mult=8
ad="'int((8+1)/2) * W * 0.29 / 8'"
as="'int((8+2)/2) * W * 0.29 / 8'"
pd="'2 * int((8+1)/2) * (W + 0.29) / 8'"
ps="'2 * int((8+2)/2) * (W + 0.29) / 8'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -100 1 0 {name=l1 lab=s}
C {devices/lab_pin.sym} 140 100 3 0 {name=l2 lab=body}
C {devices/lab_pin.sym} 20 100 3 0 {name=l3 lab=da}
C {devices/lab_pin.sym} 260 100 3 0 {name=l4 lab=db}
C {devices/lab_pin.sym} -60 0 0 0 {name=l5 lab=ga}
C {devices/lab_pin.sym} 340 0 0 1 {name=l6 lab=gb}
