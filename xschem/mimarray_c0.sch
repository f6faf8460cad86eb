v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mimarray_c0} -380 -280 0 0 0.6 0.6 {}
T {written by salve/schematics.py from ARRAYS in salve/cells.py} -380 -230 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=a_top}
N 0 30 0 60 {lab=a_bot}
N 120 -30 120 -60 {lab=a_top}
N 120 30 120 60 {lab=a_bot}
N 240 -30 240 -60 {lab=a_top}
N 240 30 240 60 {lab=a_bot}
N 360 -30 360 -60 {lab=a_top}
N 360 30 360 60 {lab=a_bot}
N 480 -30 480 -60 {lab=a_top}
N 480 30 480 60 {lab=a_bot}
N 600 -30 600 -60 {lab=a_bot}
N 600 30 600 60 {lab=a_top}
N 720 -30 720 -60 {lab=a_bot}
N 720 30 720 60 {lab=a_top}
N 840 -30 840 -60 {lab=a_bot}
N 840 30 840 60 {lab=a_top}
N 960 -30 960 -60 {lab=a_bot}
N 960 30 960 60 {lab=a_top}
N 1080 -30 1080 -60 {lab=a_bot}
N 1080 30 1080 60 {lab=a_top}
N 1200 -30 1200 -60 {lab=b_top}
N 1200 30 1200 60 {lab=b_bot}
N 1320 -30 1320 -60 {lab=b_top}
N 1320 30 1320 60 {lab=b_bot}
N 0 210 0 180 {lab=b_top}
N 0 270 0 300 {lab=b_bot}
N 120 210 120 180 {lab=b_top}
N 120 270 120 300 {lab=b_bot}
N 240 210 240 180 {lab=b_top}
N 240 270 240 300 {lab=b_bot}
N 360 210 360 180 {lab=b_bot}
N 360 270 360 300 {lab=b_top}
N 480 210 480 180 {lab=b_bot}
N 480 270 480 300 {lab=b_top}
N 600 210 600 180 {lab=b_bot}
N 600 270 600 300 {lab=b_top}
N 720 210 720 180 {lab=b_bot}
N 720 270 720 300 {lab=b_top}
N 840 210 840 180 {lab=b_bot}
N 840 270 840 300 {lab=b_top}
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
N 120 450 120 420 {lab=dummy}
N 120 510 120 540 {lab=dummy}
N 240 450 240 420 {lab=dummy}
N 240 510 240 540 {lab=dummy}
N 360 450 360 420 {lab=dummy}
N 360 510 360 540 {lab=dummy}
N 480 450 480 420 {lab=dummy}
N 480 510 480 540 {lab=dummy}
N 600 450 600 420 {lab=dummy}
N 600 510 600 540 {lab=dummy}
N 720 450 720 420 {lab=dummy}
N 720 510 720 540 {lab=dummy}
N 840 450 840 420 {lab=dummy}
N 840 510 840 540 {lab=dummy}
N 960 450 960 420 {lab=dummy}
N 960 510 960 540 {lab=dummy}
N 1080 450 1080 420 {lab=dummy}
N 1080 510 1080 540 {lab=dummy}
N 1200 450 1200 420 {lab=dummy}
N 1200 510 1200 540 {lab=dummy}
N 1320 450 1320 420 {lab=dummy}
N 1320 510 1320 540 {lab=dummy}
N 0 690 0 660 {lab=dummy}
N 0 750 0 780 {lab=dummy}
N 120 690 120 660 {lab=dummy}
N 120 750 120 780 {lab=dummy}
N 240 690 240 660 {lab=dummy}
N 240 750 240 780 {lab=dummy}
N 360 690 360 660 {lab=dummy}
N 360 750 360 780 {lab=dummy}
N 480 690 480 660 {lab=dummy}
N 480 750 480 780 {lab=dummy}
N 600 690 600 660 {lab=dummy}
N 600 750 600 780 {lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=XA1_0
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -60 0 0 {name=lt0 lab=a_top}
C {devices/lab_pin.sym} 0 60 0 0 {name=lb0 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=XA1_1
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -60 0 0 {name=lt1 lab=a_top}
C {devices/lab_pin.sym} 120 60 0 0 {name=lb1 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=XA1_2
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -60 0 0 {name=lt2 lab=a_top}
C {devices/lab_pin.sym} 240 60 0 0 {name=lb2 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=XA1_3
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -60 0 0 {name=lt3 lab=a_top}
C {devices/lab_pin.sym} 360 60 0 0 {name=lb3 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=XA1_4
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -60 0 0 {name=lt4 lab=a_top}
C {devices/lab_pin.sym} 480 60 0 0 {name=lb4 lab=a_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=XA2_0
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -60 0 0 {name=lt5 lab=a_bot}
C {devices/lab_pin.sym} 600 60 0 0 {name=lb5 lab=a_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=XA2_1
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -60 0 0 {name=lt6 lab=a_bot}
C {devices/lab_pin.sym} 720 60 0 0 {name=lb6 lab=a_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=XA2_2
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -60 0 0 {name=lt7 lab=a_bot}
C {devices/lab_pin.sym} 840 60 0 0 {name=lb7 lab=a_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=XA2_3
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -60 0 0 {name=lt8 lab=a_bot}
C {devices/lab_pin.sym} 960 60 0 0 {name=lb8 lab=a_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=XA2_4
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=lt9 lab=a_bot}
C {devices/lab_pin.sym} 1080 60 0 0 {name=lb9 lab=a_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=XB1_0
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=lt10 lab=b_top}
C {devices/lab_pin.sym} 1200 60 0 0 {name=lb10 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 0 0 0 {name=XB1_1
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=lt11 lab=b_top}
C {devices/lab_pin.sym} 1320 60 0 0 {name=lb11 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=XB1_2
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 180 0 0 {name=lt12 lab=b_top}
C {devices/lab_pin.sym} 0 300 0 0 {name=lb12 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 240 0 0 {name=XB1_3
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 180 0 0 {name=lt13 lab=b_top}
C {devices/lab_pin.sym} 120 300 0 0 {name=lb13 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 240 0 0 {name=XB1_4
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 180 0 0 {name=lt14 lab=b_top}
C {devices/lab_pin.sym} 240 300 0 0 {name=lb14 lab=b_bot}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 240 0 0 {name=XB2_0
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 180 0 0 {name=lt15 lab=b_bot}
C {devices/lab_pin.sym} 360 300 0 0 {name=lb15 lab=b_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 240 0 0 {name=XB2_1
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 180 0 0 {name=lt16 lab=b_bot}
C {devices/lab_pin.sym} 480 300 0 0 {name=lb16 lab=b_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 240 0 0 {name=XB2_2
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 180 0 0 {name=lt17 lab=b_bot}
C {devices/lab_pin.sym} 600 300 0 0 {name=lb17 lab=b_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 240 0 0 {name=XB2_3
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 180 0 0 {name=lt18 lab=b_bot}
C {devices/lab_pin.sym} 720 300 0 0 {name=lb18 lab=b_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 240 0 0 {name=XB2_4
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 180 0 0 {name=lt19 lab=b_bot}
C {devices/lab_pin.sym} 840 300 0 0 {name=lb19 lab=b_top}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 240 0 0 {name=XD_0
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 180 0 0 {name=lt20 lab=dummy}
C {devices/lab_pin.sym} 960 300 0 0 {name=lb20 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 240 0 0 {name=XD_1
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 180 0 0 {name=lt21 lab=dummy}
C {devices/lab_pin.sym} 1080 300 0 0 {name=lb21 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 240 0 0 {name=XD_2
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 180 0 0 {name=lt22 lab=dummy}
C {devices/lab_pin.sym} 1200 300 0 0 {name=lb22 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 240 0 0 {name=XD_3
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 180 0 0 {name=lt23 lab=dummy}
C {devices/lab_pin.sym} 1320 300 0 0 {name=lb23 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=XD_4
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 420 0 0 {name=lt24 lab=dummy}
C {devices/lab_pin.sym} 0 540 0 0 {name=lb24 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 480 0 0 {name=XD_5
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 420 0 0 {name=lt25 lab=dummy}
C {devices/lab_pin.sym} 120 540 0 0 {name=lb25 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 480 0 0 {name=XD_6
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 420 0 0 {name=lt26 lab=dummy}
C {devices/lab_pin.sym} 240 540 0 0 {name=lb26 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 480 0 0 {name=XD_7
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 420 0 0 {name=lt27 lab=dummy}
C {devices/lab_pin.sym} 360 540 0 0 {name=lb27 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 480 0 0 {name=XD_8
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 420 0 0 {name=lt28 lab=dummy}
C {devices/lab_pin.sym} 480 540 0 0 {name=lb28 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=XD_9
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 420 0 0 {name=lt29 lab=dummy}
C {devices/lab_pin.sym} 600 540 0 0 {name=lb29 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 480 0 0 {name=XD_10
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 720 420 0 0 {name=lt30 lab=dummy}
C {devices/lab_pin.sym} 720 540 0 0 {name=lb30 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 480 0 0 {name=XD_11
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 840 420 0 0 {name=lt31 lab=dummy}
C {devices/lab_pin.sym} 840 540 0 0 {name=lb31 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 480 0 0 {name=XD_12
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 960 420 0 0 {name=lt32 lab=dummy}
C {devices/lab_pin.sym} 960 540 0 0 {name=lb32 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 480 0 0 {name=XD_13
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 420 0 0 {name=lt33 lab=dummy}
C {devices/lab_pin.sym} 1080 540 0 0 {name=lb33 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=XD_14
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 420 0 0 {name=lt34 lab=dummy}
C {devices/lab_pin.sym} 1200 540 0 0 {name=lb34 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 480 0 0 {name=XD_15
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 420 0 0 {name=lt35 lab=dummy}
C {devices/lab_pin.sym} 1320 540 0 0 {name=lb35 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 720 0 0 {name=XD_16
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 660 0 0 {name=lt36 lab=dummy}
C {devices/lab_pin.sym} 0 780 0 0 {name=lb36 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 720 0 0 {name=XD_17
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 660 0 0 {name=lt37 lab=dummy}
C {devices/lab_pin.sym} 120 780 0 0 {name=lb37 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 720 0 0 {name=XD_18
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 240 660 0 0 {name=lt38 lab=dummy}
C {devices/lab_pin.sym} 240 780 0 0 {name=lb38 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 720 0 0 {name=XD_19
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 360 660 0 0 {name=lt39 lab=dummy}
C {devices/lab_pin.sym} 360 780 0 0 {name=lb39 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 720 0 0 {name=XD_20
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 480 660 0 0 {name=lt40 lab=dummy}
C {devices/lab_pin.sym} 480 780 0 0 {name=lb40 lab=dummy}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 720 0 0 {name=XD_21
model=cap_mim_m3_1
W=15.7
L=15.7
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 600 660 0 0 {name=lt41 lab=dummy}
C {devices/lab_pin.sym} 600 780 0 0 {name=lb41 lab=dummy}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=a_top}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=a_bot}
C {devices/iopin.sym} -360 -80 0 0 {name=p3 lab=b_top}
C {devices/iopin.sym} -360 -40 0 0 {name=p4 lab=b_bot}
C {devices/iopin.sym} -360 0 0 0 {name=p5 lab=dummy}
C {devices/iopin.sym} -360 40 0 0 {name=p6 lab=vss}
