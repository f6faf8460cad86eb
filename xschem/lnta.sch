v {xschem version=3.4.7 file_version=1.2
* written by salve/lnta_schematic.py
}
G {}
K {}
V {}
S {}
E {}
T {lnta} -380 -280 0 0 0.6 0.6 {}
T {written by salve/lnta_schematic.py} -380 -230 0 0 0.3 0.3 {}
T {bias reference} -40 -560 0 0 0.4 0.4 {}
N 20 -170 20 -150 {lab=nb1}
N -20 -200 -40 -200 {lab=pb}
N 20 -230 20 -250 {lab=vdd}
N 20 -200 60 -200 {lab=vdd}
N 220 -170 220 -150 {lab=pb}
N 180 -200 160 -200 {lab=pb}
N 220 -230 220 -250 {lab=vdd}
N 220 -200 260 -200 {lab=vdd}
N 20 -30 20 -50 {lab=nb1}
N -20 0 -40 0 {lab=nb1}
N 20 30 20 50 {lab=vss}
N 20 0 60 0 {lab=vss}
N 220 -30 220 -50 {lab=pb}
N 180 0 160 0 {lab=nb1}
N 220 30 220 50 {lab=nr}
N 220 0 260 0 {lab=vss}
N 220 130 220 110 {lab=nr}
N 220 190 220 210 {lab=vss}
N 240 160 260 160 {lab=vss}
N 20 -150 20 -100 {lab=nb1}
N 20 -50 20 -100 {lab=nb1}
N 220 50 220 80 {lab=nr}
N 220 110 220 80 {lab=nr}
N 220 -150 220 -100 {lab=pb}
N 220 -50 220 -100 {lab=pb}
T {start-up} -40 280 0 0 0.4 0.4 {}
N 20 450 20 470 {lab=st}
N -20 420 -40 420 {lab=vss}
N 20 390 20 370 {lab=vdd}
N 20 420 60 420 {lab=vdd}
N 20 590 20 570 {lab=st}
N -20 620 -40 620 {lab=nb1}
N 20 650 20 670 {lab=vss}
N 20 620 60 620 {lab=vss}
N 220 590 220 570 {lab=pb}
N 180 620 160 620 {lab=st}
N 220 650 220 670 {lab=vss}
N 220 620 260 620 {lab=vss}
N 20 470 20 520 {lab=st}
N 20 570 20 520 {lab=st}
T {bias distribution} 460 -560 0 0 0.4 0.4 {}
N 520 -170 520 -150 {lab=vbb}
N 480 -200 460 -200 {lab=pb}
N 520 -230 520 -250 {lab=vdd}
N 520 -200 560 -200 {lab=vdd}
N 720 -170 720 -150 {lab=vbn}
N 680 -200 660 -200 {lab=pb}
N 720 -230 720 -250 {lab=vdd}
N 720 -200 760 -200 {lab=vdd}
N 920 -170 920 -150 {lab=vbnc}
N 880 -200 860 -200 {lab=pb}
N 920 -230 920 -250 {lab=vdd}
N 920 -200 960 -200 {lab=vdd}
N 1120 -170 1120 -150 {lab=vbpc}
N 1080 -200 1060 -200 {lab=vbpc}
N 1120 -230 1120 -250 {lab=vdd}
N 1120 -200 1160 -200 {lab=vdd}
N 520 -30 520 -50 {lab=vbb}
N 480 0 460 0 {lab=vbb}
N 520 30 520 50 {lab=vss}
N 520 0 560 0 {lab=vss}
N 720 -30 720 -50 {lab=vbn}
N 680 0 660 0 {lab=vbn}
N 720 30 720 50 {lab=vss}
N 720 0 760 0 {lab=vss}
N 920 -30 920 -50 {lab=vbnc}
N 880 0 860 0 {lab=vbnc}
N 920 30 920 50 {lab=vss}
N 920 0 960 0 {lab=vss}
N 1120 -30 1120 -50 {lab=vbpc}
N 1080 0 1060 0 {lab=nb1}
N 1120 30 1120 50 {lab=vss}
N 1120 0 1160 0 {lab=vss}
N 520 -150 520 -100 {lab=vbb}
N 520 -50 520 -100 {lab=vbb}
N 720 -150 720 -100 {lab=vbn}
N 720 -50 720 -100 {lab=vbn}
N 920 -150 920 -100 {lab=vbnc}
N 920 -50 920 -100 {lab=vbnc}
N 1120 -150 1120 -100 {lab=vbpc}
N 1120 -50 1120 -100 {lab=vbpc}
T {input bias replica} 460 80 0 0 0.4 0.4 {}
N 520 250 520 270 {lab=rp}
N 480 220 460 220 {lab=vbp}
N 520 190 520 170 {lab=vdd}
N 520 220 560 220 {lab=vdd}
N 520 450 520 470 {lab=vbp}
N 480 420 460 420 {lab=vbpc}
N 520 390 520 370 {lab=rp}
N 520 420 560 420 {lab=vdd}
N 520 590 520 570 {lab=vbp}
N 480 620 460 620 {lab=vbn}
N 520 650 520 670 {lab=vss}
N 520 620 560 620 {lab=vss}
N 720 390 720 370 {lab=rp}
N 680 420 660 420 {lab=vbb}
N 720 450 720 470 {lab=vss}
N 720 420 760 420 {lab=vss}
N 520 270 520 320 {lab=rp}
N 520 370 520 320 {lab=rp}
N 720 370 720 320 {lab=rp}
N 520 320 720 320 {lab=rp}
N 520 470 520 520 {lab=vbp}
N 520 570 520 520 {lab=vbp}
T {input coupling} 1310 -560 0 0 0.4 0.4 {}
N 1430 -200 1450 -200 {lab=gp}
N 1370 -200 1350 -200 {lab=inp}
N 1520 -130 1520 -150 {lab=gp}
N 1520 -70 1520 -50 {lab=vbp}
N 1540 -100 1560 -100 {lab=vss}
N 1430 200 1450 200 {lab=gn}
N 1370 200 1350 200 {lab=inn}
N 1520 270 1520 250 {lab=gn}
N 1520 330 1520 350 {lab=vbp}
N 1540 300 1560 300 {lab=vss}
T {input pair and output stacks} 1710 -560 0 0 0.4 0.4 {}
N 1900 -20 1920 -20 {lab=dpp}
N 1900 20 1920 20 {lab=dpn}
N 1740 -20 1720 -20 {lab=gp}
N 1740 20 1720 20 {lab=gn}
N 1820 -80 1820 -100 {lab=vdd}
N 1820 80 1820 100 {lab=vdd}
N 1740 260 1720 260 {lab=vbbm}
N 1900 240 1920 240 {lab=dpp}
N 1900 280 1920 280 {lab=dpn}
N 1820 340 1820 360 {lab=vss}
N 2170 -310 2170 -290 {lab=outp}
N 2130 -340 2110 -340 {lab=vbpc}
N 2170 -370 2170 -390 {lab=dpp}
N 2170 -340 2210 -340 {lab=vdd}
N 2170 -170 2170 -190 {lab=outp}
N 2130 -140 2110 -140 {lab=vbnc}
N 2170 -110 2170 -90 {lab=snp}
N 2170 -140 2210 -140 {lab=vss}
N 2170 170 2170 190 {lab=outn}
N 2130 140 2110 140 {lab=vbpc}
N 2170 110 2170 90 {lab=dpn}
N 2170 140 2210 140 {lab=vdd}
N 2170 310 2170 290 {lab=outn}
N 2130 340 2110 340 {lab=vbnc}
N 2170 370 2170 390 {lab=snn}
N 2170 340 2210 340 {lab=vss}
N 2400 0 2380 0 {lab=vbns}
N 2560 -20 2580 -20 {lab=snp}
N 2560 20 2580 20 {lab=snn}
N 2480 80 2480 100 {lab=vss}
N 2500 -270 2500 -290 {lab=snp}
N 2460 -240 2440 -240 {lab=cmfb}
N 2500 -210 2500 -190 {lab=vss}
N 2500 -240 2540 -240 {lab=vss}
N 2500 210 2500 190 {lab=snn}
N 2460 240 2440 240 {lab=cmfb}
N 2500 270 2500 290 {lab=vss}
N 2500 240 2540 240 {lab=vss}
N 2170 190 2170 240 {lab=outn}
N 2170 290 2170 240 {lab=outn}
N 2170 -290 2170 -240 {lab=outp}
N 2170 -190 2170 -240 {lab=outp}
T {fast common-mode path} 2760 -560 0 0 0.4 0.4 {}
N 2950 -390 2950 -370 {lab=ta}
N 2910 -420 2890 -420 {lab=pb}
N 2950 -450 2950 -470 {lab=vdd}
N 2950 -420 2990 -420 {lab=vdd}
N 2820 -170 2820 -150 {lab=cmfbx}
N 2780 -200 2760 -200 {lab=outp}
N 2820 -230 2820 -250 {lab=ta}
N 2820 -200 2860 -200 {lab=vdd}
N 3040 -170 3040 -150 {lab=cmfb}
N 3080 -200 3100 -200 {lab=vcm}
N 3040 -230 3040 -250 {lab=ta}
N 3040 -200 3000 -200 {lab=vdd}
N 2950 110 2950 130 {lab=tb}
N 2910 80 2890 80 {lab=pb}
N 2950 50 2950 30 {lab=vdd}
N 2950 80 2990 80 {lab=vdd}
N 2820 330 2820 350 {lab=cmfbx}
N 2780 300 2760 300 {lab=outn}
N 2820 270 2820 250 {lab=tb}
N 2820 300 2860 300 {lab=vdd}
N 3040 330 3040 350 {lab=cmfb}
N 3080 300 3100 300 {lab=vcm}
N 3040 270 3040 250 {lab=tb}
N 3040 300 3000 300 {lab=vdd}
N 3320 -30 3320 -50 {lab=cmfb}
N 3280 0 3260 0 {lab=cmfb}
N 3320 30 3320 50 {lab=vss}
N 3320 0 3360 0 {lab=vss}
N 3320 270 3320 250 {lab=cmfbx}
N 3280 300 3260 300 {lab=cmfbx}
N 3320 330 3320 350 {lab=vss}
N 3320 300 3360 300 {lab=vss}
N 2950 -370 2950 -310 {lab=ta}
N 2820 -250 2820 -310 {lab=ta}
N 3040 -250 3040 -310 {lab=ta}
N 2820 -310 2950 -310 {lab=ta}
N 2950 -310 3040 -310 {lab=ta}
N 2950 130 2950 190 {lab=tb}
N 2820 250 2820 190 {lab=tb}
N 3040 250 3040 190 {lab=tb}
N 2820 190 2950 190 {lab=tb}
N 2950 190 3040 190 {lab=tb}
T {slow common-mode path} 3510 -560 0 0 0.4 0.4 {}
N 3570 170 3570 150 {lab=cms}
N 3530 200 3510 200 {lab=cmfb}
N 3570 230 3570 250 {lab=vss}
N 3570 200 3610 200 {lab=vss}
N 3730 170 3730 150 {lab=cmsp}
N 3770 200 3790 200 {lab=cmfbx}
N 3730 230 3730 250 {lab=vss}
N 3730 200 3690 200 {lab=vss}
N 3570 -70 3570 -50 {lab=cms}
N 3530 -100 3510 -100 {lab=cmsp}
N 3570 -130 3570 -150 {lab=vdd}
N 3570 -100 3610 -100 {lab=vdd}
N 3730 -70 3730 -50 {lab=cmsp}
N 3770 -100 3790 -100 {lab=cmsp}
N 3730 -130 3730 -150 {lab=vdd}
N 3730 -100 3690 -100 {lab=vdd}
N 3400 320 3400 300 {lab=cms}
N 3400 380 3400 400 {lab=vss}
N 3400 -330 3400 -350 {lab=vdd}
N 3400 -270 3400 -250 {lab=cms}
N 3970 -270 3970 -250 {lab=vbbm}
N 3930 -300 3910 -300 {lab=pb}
N 3970 -330 3970 -350 {lab=vdd}
N 3970 -300 4010 -300 {lab=vdd}
N 3970 -70 3970 -50 {lab=vbbm}
N 3930 -100 3910 -100 {lab=cms}
N 3970 -130 3970 -150 {lab=vdd}
N 3970 -100 4010 -100 {lab=vdd}
N 4170 -70 4170 -50 {lab=vbns}
N 4130 -100 4110 -100 {lab=cms}
N 4170 -130 4170 -150 {lab=vdd}
N 4170 -100 4210 -100 {lab=vdd}
T {reset level} 4360 -560 0 0 0.4 0.4 {}
N 4430 -150 4430 -170 {lab=vdd}
N 4430 -90 4430 -70 {lab=vcm}
N 4450 -120 4470 -120 {lab=vss}
N 4430 90 4430 70 {lab=vcm}
N 4430 150 4430 170 {lab=vss}
N 4450 120 4470 120 {lab=vss}
N 4590 -30 4590 -50 {lab=vcm}
N 4590 30 4590 50 {lab=vss}
N 4430 -70 4430 -60 {lab=vcm}
N 4430 70 4430 -60 {lab=vcm}
N 4590 -50 4590 -60 {lab=vcm}
N 4430 -60 4590 -60 {lab=vcm}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Mref3
W=4
L=4
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=Mref4
W=4
L=4
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref1
W=4
L=1
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mref2
W=4
L=1
nf=1
mult=32
ad="'int((32+1)/2) * W * 0.29 / 32'"
as="'int((32+2)/2) * W * 0.29 / 32'"
pd="'2 * int((32+1)/2) * (W + 0.29) / 32'"
ps="'2 * int((32+2)/2) * (W + 0.29) / 32'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 160 2 0 {name=Rref
L=9.5
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 lab=nb1}
C {devices/lab_pin.sym} 220 80 0 1 {name=l2 lab=nr}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l3 lab=pb}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l4 lab=pb}
C {devices/lab_pin.sym} 20 -250 1 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 60 -200 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l7 lab=pb}
C {devices/lab_pin.sym} 220 -250 1 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 260 -200 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -40 0 0 0 {name=l10 lab=nb1}
C {devices/lab_pin.sym} 20 50 3 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 60 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 160 0 0 0 {name=l13 lab=nb1}
C {devices/lab_pin.sym} 260 0 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 220 210 3 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 260 160 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=Mst1
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=Mst2
W=4
L=1
nf=1
mult=8
ad="'int((8+1)/2) * W * 0.29 / 8'"
as="'int((8+2)/2) * W * 0.29 / 8'"
pd="'2 * int((8+1)/2) * (W + 0.29) / 8'"
ps="'2 * int((8+2)/2) * (W + 0.29) / 8'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=Mst3
W=0.42
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 0 1 {name=l17 lab=st}
C {devices/lab_pin.sym} -40 420 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 20 370 1 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 60 420 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -40 620 0 0 {name=l21 lab=nb1}
C {devices/lab_pin.sym} 20 670 3 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 60 620 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 220 570 1 0 {name=l24 lab=pb}
C {devices/lab_pin.sym} 160 620 0 0 {name=l25 lab=st}
C {devices/lab_pin.sym} 220 670 3 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 260 620 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=Mfbb
W=4
L=2
nf=1
mult=8
ad="'int((8+1)/2) * W * 0.29 / 8'"
as="'int((8+2)/2) * W * 0.29 / 8'"
pd="'2 * int((8+1)/2) * (W + 0.29) / 8'"
ps="'2 * int((8+2)/2) * (W + 0.29) / 8'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=Mfbn
W=3
L=2
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=Mfbc
W=4
L=2
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=Mdpc
W=1
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mdbb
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
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mdbn
W=2
L=1
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mdnc
W=1
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=Mfpc
W=4
L=1
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l28 lab=vbb}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l29 lab=vbn}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l30 lab=vbnc}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l31 lab=vbpc}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l32 lab=pb}
C {devices/lab_pin.sym} 520 -250 1 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 560 -200 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l35 lab=pb}
C {devices/lab_pin.sym} 720 -250 1 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 760 -200 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 920 -250 1 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 960 -200 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l41 lab=vbpc}
C {devices/lab_pin.sym} 1120 -250 1 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 460 0 0 0 {name=l44 lab=vbb}
C {devices/lab_pin.sym} 520 50 3 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 560 0 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 720 50 3 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 760 0 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l50 lab=vbnc}
C {devices/lab_pin.sym} 920 50 3 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 960 0 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l53 lab=nb1}
C {devices/lab_pin.sym} 1120 50 3 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 220 0 0 {name=Mrep1
W=5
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
C {sky130_fd_pr/pfet_01v8.sym} 500 420 0 0 {name=Mrep3
W=1.125
L=0.25
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 620 0 0 {name=Mrep4
W=2
L=1
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=Mrep2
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
C {devices/lab_pin.sym} 720 320 0 1 {name=l56 lab=rp}
C {devices/lab_pin.sym} 520 520 0 1 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 460 220 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 520 170 1 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 560 220 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 460 420 0 0 {name=l61 lab=vbpc}
C {devices/lab_pin.sym} 560 420 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 460 620 0 0 {name=l63 lab=vbn}
C {devices/lab_pin.sym} 520 670 3 0 {name=l64 lab=vss}
C {devices/lab_pin.sym} 560 620 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 660 420 0 0 {name=l66 lab=vbb}
C {devices/lab_pin.sym} 720 470 3 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 760 420 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -200 1 0 {name=Ccp
model=cap_mim_m3_1
W=29
L=29
MF=3
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 -100 2 0 {name=Rbp
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 1 0 {name=Ccn
model=cap_mim_m3_1
W=29
L=29
MF=3
spiceprefix=X
}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 300 2 0 {name=Rbn
L=20
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1450 -200 0 1 {name=l69 lab=gp}
C {devices/lab_pin.sym} 1350 -200 0 0 {name=l70 lab=inp}
C {devices/lab_pin.sym} 1520 -150 1 0 {name=l71 lab=gp}
C {devices/lab_pin.sym} 1520 -50 3 0 {name=l72 lab=vbp}
C {devices/lab_pin.sym} 1560 -100 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1450 200 0 1 {name=l74 lab=gn}
C {devices/lab_pin.sym} 1350 200 0 0 {name=l75 lab=inn}
C {devices/lab_pin.sym} 1520 250 1 0 {name=l76 lab=gn}
C {devices/lab_pin.sym} 1520 350 3 0 {name=l77 lab=vbp}
C {devices/lab_pin.sym} 1560 300 0 1 {name=l78 lab=vss}
C {ccpair_p160.sym} 1820 0 0 0 {name=Xpair}
C {mirror_nb.sym} 1820 260 0 0 {name=Xbleed}
C {sky130_fd_pr/pfet_01v8.sym} 2150 -340 0 0 {name=Mpcp
W=3
L=0.25
nf=1
mult=6
ad="'int((6+1)/2) * W * 0.29 / 6'"
as="'int((6+2)/2) * W * 0.29 / 6'"
pd="'2 * int((6+1)/2) * (W + 0.29) / 6'"
ps="'2 * int((6+2)/2) * (W + 0.29) / 6'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -140 0 0 {name=Mncp
W=4
L=0.5
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2150 140 0 0 {name=Mpcn
W=3
L=0.25
nf=1
mult=6
ad="'int((6+1)/2) * W * 0.29 / 6'"
as="'int((6+2)/2) * W * 0.29 / 6'"
pd="'2 * int((6+1)/2) * (W + 0.29) / 6'"
ps="'2 * int((6+2)/2) * (W + 0.29) / 6'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2150 340 0 0 {name=Mncn
W=4
L=0.5
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=nfet_01v8
spiceprefix=X
}
C {mirror_ns.sym} 2480 0 0 0 {name=Xsink}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -240 0 0 {name=Mcmp
W=1
L=0.5
nf=1
mult=3
ad="'int((3+1)/2) * W * 0.29 / 3'"
as="'int((3+2)/2) * W * 0.29 / 3'"
pd="'2 * int((3+1)/2) * (W + 0.29) / 3'"
ps="'2 * int((3+2)/2) * (W + 0.29) / 3'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2480 240 0 0 {name=Mcmn
W=1
L=0.5
nf=1
mult=3
ad="'int((3+1)/2) * W * 0.29 / 3'"
as="'int((3+2)/2) * W * 0.29 / 3'"
pd="'2 * int((3+1)/2) * (W + 0.29) / 3'"
ps="'2 * int((3+2)/2) * (W + 0.29) / 3'"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2170 240 0 1 {name=l79 lab=outn}
C {devices/lab_pin.sym} 2170 -240 0 1 {name=l80 lab=outp}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l81 lab=dpp}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l82 lab=dpn}
C {devices/lab_pin.sym} 1720 -20 0 0 {name=l83 lab=gp}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l84 lab=gn}
C {devices/lab_pin.sym} 1820 -100 1 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1820 100 3 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1720 260 0 0 {name=l87 lab=vbbm}
C {devices/lab_pin.sym} 1920 240 0 1 {name=l88 lab=dpp}
C {devices/lab_pin.sym} 1920 280 0 1 {name=l89 lab=dpn}
C {devices/lab_pin.sym} 1820 360 3 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 2110 -340 0 0 {name=l91 lab=vbpc}
C {devices/lab_pin.sym} 2170 -390 1 0 {name=l92 lab=dpp}
C {devices/lab_pin.sym} 2210 -340 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2110 -140 0 0 {name=l94 lab=vbnc}
C {devices/lab_pin.sym} 2170 -90 3 0 {name=l95 lab=snp}
C {devices/lab_pin.sym} 2210 -140 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 2110 140 0 0 {name=l97 lab=vbpc}
C {devices/lab_pin.sym} 2170 90 1 0 {name=l98 lab=dpn}
C {devices/lab_pin.sym} 2210 140 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2110 340 0 0 {name=l100 lab=vbnc}
C {devices/lab_pin.sym} 2170 390 3 0 {name=l101 lab=snn}
C {devices/lab_pin.sym} 2210 340 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l103 lab=vbns}
C {devices/lab_pin.sym} 2580 -20 0 1 {name=l104 lab=snp}
C {devices/lab_pin.sym} 2580 20 0 1 {name=l105 lab=snn}
C {devices/lab_pin.sym} 2480 100 3 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 2500 -290 1 0 {name=l107 lab=snp}
C {devices/lab_pin.sym} 2440 -240 0 0 {name=l108 lab=cmfb}
C {devices/lab_pin.sym} 2500 -190 3 0 {name=l109 lab=vss}
C {devices/lab_pin.sym} 2540 -240 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 2500 190 1 0 {name=l111 lab=snn}
C {devices/lab_pin.sym} 2440 240 0 0 {name=l112 lab=cmfb}
C {devices/lab_pin.sym} 2500 290 3 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 2540 240 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2930 -420 0 0 {name=Mfta
W=4
L=2
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -200 0 0 {name=Msa1
W=2
L=0.5
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 -200 0 1 {name=Msa2
W=2
L=0.5
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2930 80 0 0 {name=Mftb
W=4
L=2
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 300 0 0 {name=Msb1
W=2
L=0.5
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3060 300 0 1 {name=Msb2
W=2
L=0.5
nf=1
mult=4
ad="'int((4+1)/2) * W * 0.29 / 4'"
as="'int((4+2)/2) * W * 0.29 / 4'"
pd="'2 * int((4+1)/2) * (W + 0.29) / 4'"
ps="'2 * int((4+2)/2) * (W + 0.29) / 4'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=Mcmd
W=1
L=0.5
nf=1
mult=3
ad="'int((3+1)/2) * W * 0.29 / 3'"
as="'int((3+2)/2) * W * 0.29 / 3'"
pd="'2 * int((3+1)/2) * (W + 0.29) / 3'"
ps="'2 * int((3+2)/2) * (W + 0.29) / 3'"
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3300 300 0 0 {name=Mcmx
W=1
L=0.5
nf=1
mult=3
ad="'int((3+1)/2) * W * 0.29 / 3'"
as="'int((3+2)/2) * W * 0.29 / 3'"
pd="'2 * int((3+1)/2) * (W + 0.29) / 3'"
ps="'2 * int((3+2)/2) * (W + 0.29) / 3'"
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3040 -310 0 1 {name=l115 lab=ta}
C {devices/lab_pin.sym} 3040 190 0 1 {name=l116 lab=tb}
C {devices/lab_pin.sym} 2890 -420 0 0 {name=l117 lab=pb}
C {devices/lab_pin.sym} 2950 -470 1 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2990 -420 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2820 -150 3 0 {name=l120 lab=cmfbx}
C {devices/lab_pin.sym} 2760 -200 0 0 {name=l121 lab=outp}
C {devices/lab_pin.sym} 2860 -200 0 1 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 3040 -150 3 0 {name=l123 lab=cmfb}
C {devices/lab_pin.sym} 3100 -200 0 1 {name=l124 lab=vcm}
C {devices/lab_pin.sym} 3000 -200 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2890 80 0 0 {name=l126 lab=pb}
C {devices/lab_pin.sym} 2950 30 1 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2990 80 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 2820 350 3 0 {name=l129 lab=cmfbx}
C {devices/lab_pin.sym} 2760 300 0 0 {name=l130 lab=outn}
C {devices/lab_pin.sym} 2860 300 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3040 350 3 0 {name=l132 lab=cmfb}
C {devices/lab_pin.sym} 3100 300 0 1 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 3000 300 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 3320 -50 1 0 {name=l135 lab=cmfb}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l136 lab=cmfb}
C {devices/lab_pin.sym} 3320 50 3 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 3360 0 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 3320 250 1 0 {name=l139 lab=cmfbx}
C {devices/lab_pin.sym} 3260 300 0 0 {name=l140 lab=cmfbx}
C {devices/lab_pin.sym} 3320 350 3 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 3360 300 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3550 200 0 0 {name=Mxa
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3750 200 0 1 {name=Mxb
W=0.42
L=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3550 -100 0 0 {name=Mxq
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -100 0 1 {name=Mxp
W=0.42
L=4
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 350 0 0 {name=Cslow
model=cap_mim_m3_1
W=22
L=22
MF=1
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -300 0 0 {name=Cslowd
model=cap_mim_m3_1
W=15
L=15
MF=1
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3950 -300 0 0 {name=Mfbm
W=4
L=2
nf=1
mult=6
ad="'int((6+1)/2) * W * 0.29 / 6'"
as="'int((6+2)/2) * W * 0.29 / 6'"
pd="'2 * int((6+1)/2) * (W + 0.29) / 6'"
ps="'2 * int((6+2)/2) * (W + 0.29) / 6'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3950 -100 0 0 {name=Msob
W=4
L=1
nf=1
mult=2
ad="'int((2+1)/2) * W * 0.29 / 2'"
as="'int((2+2)/2) * W * 0.29 / 2'"
pd="'2 * int((2+1)/2) * (W + 0.29) / 2'"
ps="'2 * int((2+2)/2) * (W + 0.29) / 2'"
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 4150 -100 0 0 {name=Msos
W=4
L=1
nf=1
mult=3
ad="'int((3+1)/2) * W * 0.29 / 3'"
as="'int((3+2)/2) * W * 0.29 / 3'"
pd="'2 * int((3+1)/2) * (W + 0.29) / 3'"
ps="'2 * int((3+2)/2) * (W + 0.29) / 3'"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3570 150 1 0 {name=l143 lab=cms}
C {devices/lab_pin.sym} 3510 200 0 0 {name=l144 lab=cmfb}
C {devices/lab_pin.sym} 3570 250 3 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 3610 200 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 3730 150 1 0 {name=l147 lab=cmsp}
C {devices/lab_pin.sym} 3790 200 0 1 {name=l148 lab=cmfbx}
C {devices/lab_pin.sym} 3730 250 3 0 {name=l149 lab=vss}
C {devices/lab_pin.sym} 3690 200 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 3570 -50 3 0 {name=l151 lab=cms}
C {devices/lab_pin.sym} 3510 -100 0 0 {name=l152 lab=cmsp}
C {devices/lab_pin.sym} 3570 -150 1 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 3610 -100 0 1 {name=l154 lab=vdd}
C {devices/lab_pin.sym} 3730 -50 3 0 {name=l155 lab=cmsp}
C {devices/lab_pin.sym} 3790 -100 0 1 {name=l156 lab=cmsp}
C {devices/lab_pin.sym} 3730 -150 1 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 3690 -100 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 3400 300 1 0 {name=l159 lab=cms}
C {devices/lab_pin.sym} 3400 400 3 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 3400 -350 1 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 3400 -250 3 0 {name=l162 lab=cms}
C {devices/lab_pin.sym} 3970 -250 3 0 {name=l163 lab=vbbm}
C {devices/lab_pin.sym} 3910 -300 0 0 {name=l164 lab=pb}
C {devices/lab_pin.sym} 3970 -350 1 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 4010 -300 0 1 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 3970 -50 3 0 {name=l167 lab=vbbm}
C {devices/lab_pin.sym} 3910 -100 0 0 {name=l168 lab=cms}
C {devices/lab_pin.sym} 3970 -150 1 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 4010 -100 0 1 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 4170 -50 3 0 {name=l171 lab=vbns}
C {devices/lab_pin.sym} 4110 -100 0 0 {name=l172 lab=cms}
C {devices/lab_pin.sym} 4170 -150 1 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 4210 -100 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 4430 -120 2 0 {name=Rtop
L=70
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po_0p35.sym} 4430 120 2 0 {name=Rbot
L=29
model=res_high_po_0p35
spiceprefix=X
mult=1
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4590 0 0 0 {name=Cdec
model=cap_mim_m3_1
W=29
L=29
MF=7
spiceprefix=X
}
C {devices/lab_pin.sym} 4590 -60 0 1 {name=l175 lab=vcm}
C {devices/lab_pin.sym} 4430 -170 1 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 4470 -120 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 4430 170 3 0 {name=l178 lab=vss}
C {devices/lab_pin.sym} 4470 120 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 4590 50 3 0 {name=l180 lab=vss}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -360 0 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -360 40 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -360 80 0 0 {name=p7 lab=vcm}
