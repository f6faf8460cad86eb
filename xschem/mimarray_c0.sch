v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mimarray_c0} -380 -280 0 0 0.6 0.6 {}
N 0 -30 0 -60 {lab=a_top}
N 0 30 0 60 {lab=a_bot}
N 160 -30 160 -60 {lab=a_bot}
N 160 30 160 60 {lab=a_top}
N 320 -30 320 -60 {lab=b_top}
N 320 30 320 60 {lab=b_bot}
N 480 -30 480 -60 {lab=b_bot}
N 480 30 480 60 {lab=b_top}
N 640 -30 640 -60 {lab=dummy}
N 640 30 640 60 {lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=XA1
model=cap_mim_m3_1
W=15.7
L=15.7
MF=5
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 lab=a_top}
C {devices/lab_pin.sym} 0 60 0 0 {name=l2 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=XA2
model=cap_mim_m3_1
W=15.7
L=15.7
MF=5
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l3 lab=a_bot}
C {devices/lab_pin.sym} 160 60 0 0 {name=l4 lab=a_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=XB1
model=cap_mim_m3_1
W=15.7
L=15.7
MF=5
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l5 lab=b_top}
C {devices/lab_pin.sym} 320 60 0 0 {name=l6 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=XB2
model=cap_mim_m3_1
W=15.7
L=15.7
MF=5
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l7 lab=b_bot}
C {devices/lab_pin.sym} 480 60 0 0 {name=l8 lab=b_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=XD
model=cap_mim_m3_1
W=15.7
L=15.7
MF=22
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l9 lab=dummy}
C {devices/lab_pin.sym} 640 60 0 0 {name=l10 lab=dummy}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=a_top}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=a_bot}
C {devices/iopin.sym} -360 -80 0 0 {name=p3 lab=b_top}
C {devices/iopin.sym} -360 -40 0 0 {name=p4 lab=b_bot}
C {devices/iopin.sym} -360 0 0 0 {name=p5 lab=dummy}
C {devices/iopin.sym} -360 40 0 0 {name=p6 lab=vss}
