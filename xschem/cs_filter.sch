v {xschem version=3.4.7 file_version=1.2
* written by salve/cs_filter_schematic.py
}
G {}
K {}
V {}
S {}
E {}
T {cs_filter} -380 -280 0 0 0.6 0.6 {}
T {written by salve/cs_filter_schematic.py} -380 -230 0 0 0.3 0.3 {}
T {LNTA} 60 -200 0 0 0.4 0.4 {}
N 160 -100 160 -120 {lab=vdd}
N 160 100 160 120 {lab=vss}
N 60 -40 40 -40 {lab=inp}
N 60 0 40 0 {lab=inn}
N 260 -20 280 -20 {lab=op}
N 260 20 280 20 {lab=on}
N 60 40 40 40 {lab=vcm}
T {path A commutator} 520 -200 0 0 0.4 0.4 {}
N 520 0 500 0 {lab=op}
N 680 0 700 0 {lab=pa1}
N 520 40 500 40 {lab=pha_p}
N 600 -80 600 -100 {lab=vdd}
N 600 80 600 100 {lab=vss}
N 520 320 500 320 {lab=on}
N 680 320 700 320 {lab=pa2}
N 520 360 500 360 {lab=pha_p}
N 600 240 600 220 {lab=vdd}
N 600 400 600 420 {lab=vss}
N 520 640 500 640 {lab=op}
N 680 640 700 640 {lab=pa2}
N 520 680 500 680 {lab=pha_n}
N 600 560 600 540 {lab=vdd}
N 600 720 600 740 {lab=vss}
N 520 960 500 960 {lab=on}
N 680 960 700 960 {lab=pa1}
N 520 1000 500 1000 {lab=pha_n}
N 600 880 600 860 {lab=vdd}
N 600 1040 600 1060 {lab=vss}
T {path B commutator} 920 -200 0 0 0.4 0.4 {}
N 920 0 900 0 {lab=op}
N 1080 0 1100 0 {lab=pb1}
N 920 40 900 40 {lab=phb_p}
N 1000 -80 1000 -100 {lab=vdd}
N 1000 80 1000 100 {lab=vss}
N 920 320 900 320 {lab=on}
N 1080 320 1100 320 {lab=pb2}
N 920 360 900 360 {lab=phb_p}
N 1000 240 1000 220 {lab=vdd}
N 1000 400 1000 420 {lab=vss}
N 920 640 900 640 {lab=op}
N 1080 640 1100 640 {lab=pb2}
N 920 680 900 680 {lab=phb_n}
N 1000 560 1000 540 {lab=vdd}
N 1000 720 1000 740 {lab=vss}
N 920 960 900 960 {lab=on}
N 1080 960 1100 960 {lab=pb1}
N 920 1000 900 1000 {lab=phb_n}
N 1000 880 1000 860 {lab=vdd}
N 1000 1040 1000 1060 {lab=vss}
T {path A reset} 1320 -200 0 0 0.4 0.4 {}
N 1320 0 1300 0 {lab=pa1}
N 1480 0 1500 0 {lab=pa2}
N 1320 40 1300 40 {lab=rsta}
N 1400 -80 1400 -100 {lab=vdd}
N 1400 80 1400 100 {lab=vss}
N 1320 320 1300 320 {lab=pa1}
N 1480 320 1500 320 {lab=vcm}
N 1320 360 1300 360 {lab=rsta}
N 1400 240 1400 220 {lab=vdd}
N 1400 400 1400 420 {lab=vss}
N 1320 640 1300 640 {lab=pa2}
N 1480 640 1500 640 {lab=vcm}
N 1320 680 1300 680 {lab=rsta}
N 1400 560 1400 540 {lab=vdd}
N 1400 720 1400 740 {lab=vss}
T {path B reset} 1720 -200 0 0 0.4 0.4 {}
N 1720 0 1700 0 {lab=pb1}
N 1880 0 1900 0 {lab=pb2}
N 1720 40 1700 40 {lab=rstb}
N 1800 -80 1800 -100 {lab=vdd}
N 1800 80 1800 100 {lab=vss}
N 1720 320 1700 320 {lab=pb1}
N 1880 320 1900 320 {lab=vcm}
N 1720 360 1700 360 {lab=rstb}
N 1800 240 1800 220 {lab=vdd}
N 1800 400 1800 420 {lab=vss}
N 1720 640 1700 640 {lab=pb2}
N 1880 640 1900 640 {lab=vcm}
N 1720 680 1700 680 {lab=rstb}
N 1800 560 1800 540 {lab=vdd}
N 1800 720 1800 740 {lab=vss}
T {readout} 2120 -200 0 0 0.4 0.4 {}
N 2120 0 2100 0 {lab=pa1}
N 2280 0 2300 0 {lab=outp}
N 2120 40 2100 40 {lab=rda}
N 2200 -80 2200 -100 {lab=vdd}
N 2200 80 2200 100 {lab=vss}
N 2120 320 2100 320 {lab=pa2}
N 2280 320 2300 320 {lab=outn}
N 2120 360 2100 360 {lab=rda}
N 2200 240 2200 220 {lab=vdd}
N 2200 400 2200 420 {lab=vss}
N 2120 640 2100 640 {lab=pb1}
N 2280 640 2300 640 {lab=outp}
N 2120 680 2100 680 {lab=rdb}
N 2200 560 2200 540 {lab=vdd}
N 2200 720 2200 740 {lab=vss}
N 2120 960 2100 960 {lab=pb2}
N 2280 960 2300 960 {lab=outn}
N 2120 1000 2100 1000 {lab=rdb}
N 2200 880 2200 860 {lab=vdd}
N 2200 1040 2200 1060 {lab=vss}
T {C0 array} 2520 -200 0 0 0.4 0.4 {}
N 2560 -120 2540 -120 {lab=pa1}
N 2560 -80 2540 -80 {lab=pa2}
N 2560 -40 2540 -40 {lab=pb1}
N 2560 0 2540 0 {lab=pb2}
N 2560 40 2540 40 {lab=vss}
N 2560 80 2540 80 {lab=vss}
C {lnta.sym} 160 0 0 0 {name=xlnta}
C {devices/lab_pin.sym} 160 -120 1 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 160 120 3 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 40 -40 0 0 {name=l3 lab=inp}
C {devices/lab_pin.sym} 40 0 0 0 {name=l4 lab=inn}
C {devices/lab_pin.sym} 280 -20 0 1 {name=l5 lab=op}
C {devices/lab_pin.sym} 280 20 0 1 {name=l6 lab=on}
C {devices/lab_pin.sym} 40 40 0 0 {name=l7 lab=vcm}
C {tgate_n2.sym} 600 0 0 0 {name=xca1}
C {tgate_n2.sym} 600 320 0 0 {name=xca2}
C {tgate_n2.sym} 600 640 0 0 {name=xca3}
C {tgate_n2.sym} 600 960 0 0 {name=xca4}
C {devices/lab_pin.sym} 500 0 0 0 {name=l8 lab=op}
C {devices/lab_pin.sym} 700 0 0 1 {name=l9 lab=pa1}
C {devices/lab_pin.sym} 500 40 0 0 {name=l10 lab=pha_p}
C {devices/lab_pin.sym} 600 -100 1 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 600 100 3 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 500 320 0 0 {name=l13 lab=on}
C {devices/lab_pin.sym} 700 320 0 1 {name=l14 lab=pa2}
C {devices/lab_pin.sym} 500 360 0 0 {name=l15 lab=pha_p}
C {devices/lab_pin.sym} 600 220 1 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 600 420 3 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 500 640 0 0 {name=l18 lab=op}
C {devices/lab_pin.sym} 700 640 0 1 {name=l19 lab=pa2}
C {devices/lab_pin.sym} 500 680 0 0 {name=l20 lab=pha_n}
C {devices/lab_pin.sym} 600 540 1 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 600 740 3 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 500 960 0 0 {name=l23 lab=on}
C {devices/lab_pin.sym} 700 960 0 1 {name=l24 lab=pa1}
C {devices/lab_pin.sym} 500 1000 0 0 {name=l25 lab=pha_n}
C {devices/lab_pin.sym} 600 860 1 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 600 1060 3 0 {name=l27 lab=vss}
C {tgate_n2.sym} 1000 0 0 0 {name=xcb1}
C {tgate_n2.sym} 1000 320 0 0 {name=xcb2}
C {tgate_n2.sym} 1000 640 0 0 {name=xcb3}
C {tgate_n2.sym} 1000 960 0 0 {name=xcb4}
C {devices/lab_pin.sym} 900 0 0 0 {name=l28 lab=op}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l29 lab=pb1}
C {devices/lab_pin.sym} 900 40 0 0 {name=l30 lab=phb_p}
C {devices/lab_pin.sym} 1000 -100 1 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1000 100 3 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 900 320 0 0 {name=l33 lab=on}
C {devices/lab_pin.sym} 1100 320 0 1 {name=l34 lab=pb2}
C {devices/lab_pin.sym} 900 360 0 0 {name=l35 lab=phb_p}
C {devices/lab_pin.sym} 1000 220 1 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1000 420 3 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 900 640 0 0 {name=l38 lab=op}
C {devices/lab_pin.sym} 1100 640 0 1 {name=l39 lab=pb2}
C {devices/lab_pin.sym} 900 680 0 0 {name=l40 lab=phb_n}
C {devices/lab_pin.sym} 1000 540 1 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1000 740 3 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 900 960 0 0 {name=l43 lab=on}
C {devices/lab_pin.sym} 1100 960 0 1 {name=l44 lab=pb1}
C {devices/lab_pin.sym} 900 1000 0 0 {name=l45 lab=phb_n}
C {devices/lab_pin.sym} 1000 860 1 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1000 1060 3 0 {name=l47 lab=vss}
C {tgate_n25.sym} 1400 0 0 0 {name=xrap}
C {tgate_n25.sym} 1400 320 0 0 {name=xra1}
C {tgate_n25.sym} 1400 640 0 0 {name=xra2}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l48 lab=pa1}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l49 lab=pa2}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l50 lab=rsta}
C {devices/lab_pin.sym} 1400 -100 1 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1400 100 3 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1300 320 0 0 {name=l53 lab=pa1}
C {devices/lab_pin.sym} 1500 320 0 1 {name=l54 lab=vcm}
C {devices/lab_pin.sym} 1300 360 0 0 {name=l55 lab=rsta}
C {devices/lab_pin.sym} 1400 220 1 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1400 420 3 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1300 640 0 0 {name=l58 lab=pa2}
C {devices/lab_pin.sym} 1500 640 0 1 {name=l59 lab=vcm}
C {devices/lab_pin.sym} 1300 680 0 0 {name=l60 lab=rsta}
C {devices/lab_pin.sym} 1400 540 1 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1400 740 3 0 {name=l62 lab=vss}
C {tgate_n25.sym} 1800 0 0 0 {name=xrbp}
C {tgate_n25.sym} 1800 320 0 0 {name=xrb1}
C {tgate_n25.sym} 1800 640 0 0 {name=xrb2}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l63 lab=pb1}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l64 lab=pb2}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l65 lab=rstb}
C {devices/lab_pin.sym} 1800 -100 1 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1800 100 3 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1700 320 0 0 {name=l68 lab=pb1}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l69 lab=vcm}
C {devices/lab_pin.sym} 1700 360 0 0 {name=l70 lab=rstb}
C {devices/lab_pin.sym} 1800 220 1 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1800 420 3 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1700 640 0 0 {name=l73 lab=pb2}
C {devices/lab_pin.sym} 1900 640 0 1 {name=l74 lab=vcm}
C {devices/lab_pin.sym} 1700 680 0 0 {name=l75 lab=rstb}
C {devices/lab_pin.sym} 1800 540 1 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1800 740 3 0 {name=l77 lab=vss}
C {tgate_n5.sym} 2200 0 0 0 {name=xrda1}
C {tgate_n5.sym} 2200 320 0 0 {name=xrda2}
C {tgate_n5.sym} 2200 640 0 0 {name=xrdb1}
C {tgate_n5.sym} 2200 960 0 0 {name=xrdb2}
C {devices/lab_pin.sym} 2100 0 0 0 {name=l78 lab=pa1}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 2100 40 0 0 {name=l80 lab=rda}
C {devices/lab_pin.sym} 2200 -100 1 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2200 100 3 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2100 320 0 0 {name=l83 lab=pa2}
C {devices/lab_pin.sym} 2300 320 0 1 {name=l84 lab=outn}
C {devices/lab_pin.sym} 2100 360 0 0 {name=l85 lab=rda}
C {devices/lab_pin.sym} 2200 220 1 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2200 420 3 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2100 640 0 0 {name=l88 lab=pb1}
C {devices/lab_pin.sym} 2300 640 0 1 {name=l89 lab=outp}
C {devices/lab_pin.sym} 2100 680 0 0 {name=l90 lab=rdb}
C {devices/lab_pin.sym} 2200 540 1 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2200 740 3 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 2100 960 0 0 {name=l93 lab=pb2}
C {devices/lab_pin.sym} 2300 960 0 1 {name=l94 lab=outn}
C {devices/lab_pin.sym} 2100 1000 0 0 {name=l95 lab=rdb}
C {devices/lab_pin.sym} 2200 860 1 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 2200 1060 3 0 {name=l97 lab=vss}
C {mimarray_c0.sym} 2640 0 0 0 {name=xarray}
C {devices/lab_pin.sym} 2540 -120 0 0 {name=l98 lab=pa1}
C {devices/lab_pin.sym} 2540 -80 0 0 {name=l99 lab=pa2}
C {devices/lab_pin.sym} 2540 -40 0 0 {name=l100 lab=pb1}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l101 lab=pb2}
C {devices/lab_pin.sym} 2540 40 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 2540 80 0 0 {name=l103 lab=vss}
C {devices/iopin.sym} -360 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -360 -120 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -300 0 0 0 {name=p5 lab=pha_p}
C {devices/ipin.sym} -300 40 0 0 {name=p6 lab=pha_n}
C {devices/ipin.sym} -300 80 0 0 {name=p7 lab=phb_p}
C {devices/ipin.sym} -300 120 0 0 {name=p8 lab=phb_n}
C {devices/ipin.sym} -300 160 0 0 {name=p9 lab=rsta}
C {devices/ipin.sym} -300 200 0 0 {name=p10 lab=rstb}
C {devices/ipin.sym} -300 240 0 0 {name=p11 lab=rda}
C {devices/ipin.sym} -300 280 0 0 {name=p12 lab=rdb}
C {devices/opin.sym} -360 320 0 0 {name=p13 lab=outp}
C {devices/opin.sym} -360 360 0 0 {name=p14 lab=outn}
