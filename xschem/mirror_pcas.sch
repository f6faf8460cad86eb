v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_pcas} -380 -280 0 0 0.6 0.6 {}
N -180 -80 20 -80 {lab=rail}
N 20 -80 100 -80 {lab=rail}
N 100 -80 340 -80 {lab=rail}
N 340 -80 420 -80 {lab=rail}
N 420 -80 660 -80 {lab=rail}
N 660 -80 740 -80 {lab=rail}
N 20 -80 20 -30 {lab=rail}
N 20 0 100 0 {lab=rail}
N 20 160 100 160 {lab=rail}
N 100 -80 100 0 {lab=rail}
N 100 0 100 160 {lab=rail}
N 20 30 20 80 {lab=nin}
N 20 80 20 130 {lab=nin}
N -60 160 -20 160 {lab=cas}
N -140 0 -20 0 {lab=in}
N -140 0 -140 260 {lab=in}
N 20 190 20 260 {lab=in}
N 340 -80 340 -30 {lab=rail}
N 340 0 420 0 {lab=rail}
N 340 160 420 160 {lab=rail}
N 420 -80 420 0 {lab=rail}
N 420 0 420 160 {lab=rail}
N 340 30 340 80 {lab=nout1}
N 340 80 340 130 {lab=nout1}
N 260 160 300 160 {lab=cas}
N 180 0 300 0 {lab=in}
N 180 0 180 260 {lab=in}
N 340 190 340 220 {lab=out1}
N 340 220 380 220 {lab=out1}
N 660 -80 660 -30 {lab=rail}
N 660 0 740 0 {lab=rail}
N 660 160 740 160 {lab=rail}
N 740 -80 740 0 {lab=rail}
N 740 0 740 160 {lab=rail}
N 660 30 660 80 {lab=nout2}
N 660 80 660 130 {lab=nout2}
N 580 160 620 160 {lab=cas}
N 500 0 620 0 {lab=in}
N 500 0 500 260 {lab=in}
N 660 190 660 220 {lab=out2}
N 660 220 700 220 {lab=out2}
N -180 260 -140 260 {lab=in}
N -140 260 20 260 {lab=in}
N 20 260 180 260 {lab=in}
N 180 260 500 260 {lab=in}
C {devices/ipin.sym} -300 -160 0 0 {name=p1 lab=in}
C {devices/opin.sym} -360 -120 0 0 {name=p2 lab=out1}
C {devices/opin.sym} -360 -80 0 0 {name=p3 lab=out2}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=cas}
C {devices/iopin.sym} -360 0 0 0 {name=p5 lab=rail}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M_ref
W=2
L=1
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M_cas_ref
W=2
L=0.5
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=M_out1
W=2
L=1
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 320 160 0 0 {name=M_cas_out1
W=2
L=0.5
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M_out2
W=2
L=1
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=M_cas_out2
W=2
L=0.5
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -80 0 0 {name=l1 lab=rail}
C {devices/lab_pin.sym} -180 260 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 80 0 1 {name=l3 lab=nin}
C {devices/lab_pin.sym} -60 160 0 0 {name=l4 lab=cas}
C {devices/lab_pin.sym} 340 80 0 1 {name=l5 lab=nout1}
C {devices/lab_pin.sym} 260 160 0 0 {name=l6 lab=cas}
C {devices/lab_pin.sym} 380 220 0 1 {name=l7 lab=out1}
C {devices/lab_pin.sym} 660 80 0 1 {name=l8 lab=nout2}
C {devices/lab_pin.sym} 580 160 0 0 {name=l9 lab=cas}
C {devices/lab_pin.sym} 700 220 0 1 {name=l10 lab=out2}
