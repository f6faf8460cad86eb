v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_np} -380 -280 0 0 0.6 0.6 {}
T {inv0} -60 -170 0 0 0.3 0.3 {}
T {drv_n} 180 -170 0 0 0.3 0.3 {}
T {sw_n} 420 -110 0 0 0.3 0.3 {}
T {inv1} -60 230 0 0 0.3 0.3 {}
T {drv_p} 180 230 0 0 0.3 0.3 {}
T {sw_p} 420 290 0 0 0.3 0.3 {}
T {tg} 560 -330 0 0 0.3 0.3 {}
N -60 0 -20 0 {lab=en}
N -20 -60 -20 0 {lab=en}
N -20 0 -20 60 {lab=en}
N 20 -30 20 0 {lab=enb}
N 20 0 20 30 {lab=enb}
N 20 0 60 0 {lab=enb}
N 20 -110 20 -90 {lab=vdd}
N 20 -110 100 -110 {lab=vdd}
N 100 -110 100 -60 {lab=vdd}
N 20 -60 100 -60 {lab=vdd}
N 20 90 20 110 {lab=vss}
N 20 110 100 110 {lab=vss}
N 100 60 100 110 {lab=vss}
N 20 60 100 60 {lab=vss}
N 180 0 220 0 {lab=enbd}
N 220 -60 220 0 {lab=enbd}
N 220 0 220 60 {lab=enbd}
N 260 -30 260 0 {lab=gn}
N 260 0 260 30 {lab=gn}
N 260 0 300 0 {lab=gn}
N 260 -110 260 -90 {lab=vdd}
N 260 -110 340 -110 {lab=vdd}
N 340 -110 340 -60 {lab=vdd}
N 260 -60 340 -60 {lab=vdd}
N 260 90 260 110 {lab=vss}
N 260 110 340 110 {lab=vss}
N 340 60 340 110 {lab=vss}
N 260 60 340 60 {lab=vss}
N 420 0 460 0 {lab=gn}
N 500 -60 500 -30 {lab=b}
N 500 -60 540 -60 {lab=b}
N 500 30 500 60 {lab=a}
N 500 60 540 60 {lab=a}
N 500 0 580 0 {lab=vss}
N -60 400 -20 400 {lab=enb}
N -20 340 -20 400 {lab=enb}
N -20 400 -20 460 {lab=enb}
N 20 370 20 400 {lab=enbb}
N 20 400 20 430 {lab=enbb}
N 20 400 60 400 {lab=enbb}
N 20 290 20 310 {lab=vdd}
N 20 290 100 290 {lab=vdd}
N 100 290 100 340 {lab=vdd}
N 20 340 100 340 {lab=vdd}
N 20 490 20 510 {lab=vss}
N 20 510 100 510 {lab=vss}
N 100 460 100 510 {lab=vss}
N 20 460 100 460 {lab=vss}
N 180 400 220 400 {lab=enbb}
N 220 340 220 400 {lab=enbb}
N 220 400 220 460 {lab=enbb}
N 260 370 260 400 {lab=gp}
N 260 400 260 430 {lab=gp}
N 260 400 300 400 {lab=gp}
N 260 290 260 310 {lab=vdd}
N 260 290 340 290 {lab=vdd}
N 340 290 340 340 {lab=vdd}
N 260 340 340 340 {lab=vdd}
N 260 490 260 510 {lab=vss}
N 260 510 340 510 {lab=vss}
N 340 460 340 510 {lab=vss}
N 260 460 340 460 {lab=vss}
N 420 400 460 400 {lab=gp}
N 500 340 500 370 {lab=a}
N 500 340 540 340 {lab=a}
N 500 430 500 460 {lab=b}
N 500 460 540 460 {lab=b}
N 500 400 580 400 {lab=vdd}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -360 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -360 0 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M_inv0_p
W=1.68
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M_inv0_n
W=0.84
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 0 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 60 0 0 1 {name=l2 lab=enb}
C {devices/lab_pin.sym} 100 -60 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 100 60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=M_drv_n_p
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M_drv_n_n
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=enbd}
C {devices/lab_pin.sym} 300 0 0 1 {name=l6 lab=gn}
C {devices/lab_pin.sym} 340 -60 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 340 60 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M_sw_n
W=2.5
L=0.15
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 0 0 0 {name=l9 lab=gn}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} 540 60 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 580 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=M_inv1_p
W=0.84
L=0.15
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M_inv1_n
W=0.65
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 400 0 0 {name=l13 lab=enb}
C {devices/lab_pin.sym} 60 400 0 1 {name=l14 lab=enbb}
C {devices/lab_pin.sym} 100 340 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 100 460 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 240 340 0 0 {name=M_drv_p_p
W=2
L=0.15
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 240 460 0 0 {name=M_drv_p_n
W=1
L=0.15
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 400 0 0 {name=l17 lab=enbb}
C {devices/lab_pin.sym} 300 400 0 1 {name=l18 lab=gp}
C {devices/lab_pin.sym} 340 340 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 340 460 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=M_sw_p
W=2.5
L=0.15
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 400 0 0 {name=l21 lab=gp}
C {devices/lab_pin.sym} 540 340 0 1 {name=l22 lab=a}
C {devices/lab_pin.sym} 540 460 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 580 400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=M_tg_n
W=0.42
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -290 0 1 {name=l25 lab=enb}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l27 lab=enbd}
C {devices/lab_pin.sym} 620 -260 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -160 0 0 {name=M_tg_p
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l29 lab=enb}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l31 lab=enbd}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l32 lab=vdd}
