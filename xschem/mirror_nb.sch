v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_nb} -380 -280 0 0 0.6 0.6 {}
N -100 -100 -60 -100 {lab=in}
N -60 -100 20 -100 {lab=in}
N 20 -100 180 -100 {lab=in}
N 180 -100 420 -100 {lab=in}
N -60 -100 -60 0 {lab=in}
N -60 0 -20 0 {lab=in}
N 20 -100 20 -30 {lab=in}
N 180 -100 180 0 {lab=in}
N 180 0 220 0 {lab=in}
N 420 -100 420 0 {lab=in}
N 420 0 460 0 {lab=in}
N 260 -30 260 -60 {lab=out1}
N 260 -60 300 -60 {lab=out1}
N 500 -30 500 -60 {lab=out2}
N 500 -60 540 -60 {lab=out2}
N 20 0 100 0 {lab=rail}
N 260 0 340 0 {lab=rail}
N 500 0 580 0 {lab=rail}
N 100 0 100 80 {lab=rail}
N 340 0 340 80 {lab=rail}
N 580 0 580 80 {lab=rail}
N 20 30 20 80 {lab=rail}
N 260 30 260 80 {lab=rail}
N 500 30 500 80 {lab=rail}
N -100 80 20 80 {lab=rail}
N 20 80 100 80 {lab=rail}
N 100 80 260 80 {lab=rail}
N 260 80 340 80 {lab=rail}
N 340 80 500 80 {lab=rail}
N 500 80 580 80 {lab=rail}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -360 -120 0 0 {name=p2 lab=out1}
C {devices/opin.sym} -360 -80 0 0 {name=p3 lab=out2}
C {devices/iopin.sym} -360 -40 0 0 {name=p4 lab=rail}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M_ref
W=2
L=2
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M_out1
W=2
L=2
nf=1
mult=16
ad="'int((16+1)/2) * W * 0.29 / 16'"
as="'int((16+2)/2) * W * 0.29 / 16'"
pd="'2 * int((16+1)/2) * (W + 0.29) / 16'"
ps="'2 * int((16+2)/2) * (W + 0.29) / 16'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M_out2
W=2
L=2
nf=1
mult=16
ad="'int((16+1)/2) * W * 0.29 / 16'"
as="'int((16+2)/2) * W * 0.29 / 16'"
pd="'2 * int((16+1)/2) * (W + 0.29) / 16'"
ps="'2 * int((16+2)/2) * (W + 0.29) / 16'"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l2 lab=out1}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l3 lab=out2}
C {devices/lab_pin.sym} -100 80 0 0 {name=l4 lab=rail}
