v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_n5} -380 -280 0 0 0.6 0.6 {}
T {inv0} -60 -170 0 0 0.3 0.3 {}
T {drv_n} 180 -170 0 0 0.3 0.3 {}
T {sw_n} 420 -110 0 0 0.3 0.3 {}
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
N 180 0 220 0 {lab=enb}
N 220 -60 220 0 {lab=enb}
N 220 0 220 60 {lab=enb}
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
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -360 -40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -360 0 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M_inv0_p
W=0.84
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M_inv0_n
W=0.42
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
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=enb}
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
