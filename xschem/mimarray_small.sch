v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mimarray_small} -380 -280 0 0 0.6 0.6 {}
T {written by salve/schematics.py from ARRAYS in salve/cells.py} -380 -230 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=a_top}
N 0 30 0 60 {lab=a_bot}
N 120 -30 120 -60 {lab=a_top}
N 120 30 120 60 {lab=a_bot}
N 240 -30 240 -60 {lab=a_bot}
N 240 30 240 60 {lab=a_top}
N 360 -30 360 -60 {lab=a_bot}
N 360 30 360 60 {lab=a_top}
N 480 -30 480 -60 {lab=b_top}
N 480 30 480 60 {lab=b_bot}
N 600 -30 600 -60 {lab=b_top}
N 600 30 600 60 {lab=b_bot}
N 720 -30 720 -60 {lab=b_top}
N 720 30 720 60 {lab=b_bot}
N 840 -30 840 -60 {lab=dummy}
N 840 30 840 60 {lab=dummy}
N 960 -30 960 -60 {lab=dummy}
N 960 30 960 60 {lab=dummy}
N 1080 -30 1080 -60 {lab=dummy}
N 1080 30 1080 60 {lab=dummy}
N 1200 -30 1200 -60 {lab=dummy}
N 1200 30 1200 60 {lab=dummy}
N 1320 -30 1320 -60 {lab=dummy}
N 1320 30 1320 60 {lab=dummy}
N 0 210 0 180 {lab=dummy}
N 0 270 0 300 {lab=dummy}
N 120 210 120 180 {lab=dummy}
N 120 270 120 300 {lab=dummy}
N 240 210 240 180 {lab=dummy}
N 240 270 240 300 {lab=dummy}
N 360 210 360 180 {lab=dummy}
N 360 270 360 300 {lab=dummy}
N 480 210 480 180 {lab=dummy}
N 480 270 480 300 {lab=dummy}
N 600 210 600 180 {lab=dummy}
N 600 270 600 300 {lab=dummy}
N 720 210 720 180 {lab=dummy}
N 720 270 720 300 {lab=dummy}
N 840 210 840 180 {lab=dummy}
N 840 270 840 300 {lab=dummy}
N 960 210 960 180 {lab=dummy}
N 960 270 960 300 {lab=dummy}
N 1080 210 1080 180 {lab=dummy}
N 1080 270 1080 300 {lab=dummy}
N 1200 210 1200 180 {lab=dummy}
N 1200 270 1200 300 {lab=dummy}
N 1320 210 1320 180 {lab=dummy}
N 1320 270 1320 300 {lab=dummy}
N 0 450 0 420 {lab=dummy}
N 0 510 0 540 {lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=XA1_0
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -60 0 0 {name=lt0 lab=a_top}
C {devices/lab_pin.sym} 0 60 0 0 {name=lb0 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=XA1_1
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -60 0 0 {name=lt1 lab=a_top}
C {devices/lab_pin.sym} 120 60 0 0 {name=lb1 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=XA2_0
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -60 0 0 {name=lt2 lab=a_bot}
C {devices/lab_pin.sym} 240 60 0 0 {name=lb2 lab=a_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=XA2_1
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -60 0 0 {name=lt3 lab=a_bot}
C {devices/lab_pin.sym} 360 60 0 0 {name=lb3 lab=a_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=XB1_0
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -60 0 0 {name=lt4 lab=b_top}
C {devices/lab_pin.sym} 480 60 0 0 {name=lb4 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=XB1_1
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -60 0 0 {name=lt5 lab=b_top}
C {devices/lab_pin.sym} 600 60 0 0 {name=lb5 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=XB1_2
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -60 0 0 {name=lt6 lab=b_top}
C {devices/lab_pin.sym} 720 60 0 0 {name=lb6 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=XD_0
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -60 0 0 {name=lt7 lab=dummy}
C {devices/lab_pin.sym} 840 60 0 0 {name=lb7 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=XD_1
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -60 0 0 {name=lt8 lab=dummy}
C {devices/lab_pin.sym} 960 60 0 0 {name=lb8 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=XD_2
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=lt9 lab=dummy}
C {devices/lab_pin.sym} 1080 60 0 0 {name=lb9 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=XD_3
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=lt10 lab=dummy}
C {devices/lab_pin.sym} 1200 60 0 0 {name=lb10 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=XD_4
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=lt11 lab=dummy}
C {devices/lab_pin.sym} 1320 60 0 0 {name=lb11 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=XD_5
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 180 0 0 {name=lt12 lab=dummy}
C {devices/lab_pin.sym} 0 300 0 0 {name=lb12 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 240 0 0 {name=XD_6
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 180 0 0 {name=lt13 lab=dummy}
C {devices/lab_pin.sym} 120 300 0 0 {name=lb13 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 240 0 0 {name=XD_7
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 180 0 0 {name=lt14 lab=dummy}
C {devices/lab_pin.sym} 240 300 0 0 {name=lb14 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 240 0 0 {name=XD_8
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 180 0 0 {name=lt15 lab=dummy}
C {devices/lab_pin.sym} 360 300 0 0 {name=lb15 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 240 0 0 {name=XD_9
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 180 0 0 {name=lt16 lab=dummy}
C {devices/lab_pin.sym} 480 300 0 0 {name=lb16 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=XD_10
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 180 0 0 {name=lt17 lab=dummy}
C {devices/lab_pin.sym} 600 300 0 0 {name=lb17 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 240 0 0 {name=XD_11
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 180 0 0 {name=lt18 lab=dummy}
C {devices/lab_pin.sym} 720 300 0 0 {name=lb18 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 240 0 0 {name=XD_12
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 180 0 0 {name=lt19 lab=dummy}
C {devices/lab_pin.sym} 840 300 0 0 {name=lb19 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 240 0 0 {name=XD_13
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 180 0 0 {name=lt20 lab=dummy}
C {devices/lab_pin.sym} 960 300 0 0 {name=lb20 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 240 0 0 {name=XD_14
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 180 0 0 {name=lt21 lab=dummy}
C {devices/lab_pin.sym} 1080 300 0 0 {name=lb21 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=XD_15
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 180 0 0 {name=lt22 lab=dummy}
C {devices/lab_pin.sym} 1200 300 0 0 {name=lb22 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 240 0 0 {name=XD_16
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 180 0 0 {name=lt23 lab=dummy}
C {devices/lab_pin.sym} 1320 300 0 0 {name=lb23 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=XD_17
model=cap_mim_m3_1
W=6
L=4
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 420 0 0 {name=lt24 lab=dummy}
C {devices/lab_pin.sym} 0 540 0 0 {name=lb24 lab=dummy}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=a_top}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=a_bot}
C {devices/iopin.sym} -360 -80 0 0 {name=p3 lab=b_top}
C {devices/iopin.sym} -360 -40 0 0 {name=p4 lab=b_bot}
C {devices/iopin.sym} -360 0 0 0 {name=p5 lab=dummy}
C {devices/iopin.sym} -360 40 0 0 {name=p6 lab=vss}
