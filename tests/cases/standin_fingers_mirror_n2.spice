* Stand-in for the extracted mirror_n2, written by a one-off script for tests/test_matched.py: one device line a finger, drain and source swapped on every other finger, nets split into pieces
.subckt mirror_n2 in out1 out2 rail
X0 in__f0 in__f0 rail__f0 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X1 rail__f1 in__f1 in__f1 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X2 in__f2 in__f2 rail__f2 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X3 rail__f3 in__f3 in__f3 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 out1__f4 in__f4 rail__f4 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X5 rail__f5 in__f5 out1__f5 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X6 out1__f6 in__f6 rail__f6 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X7 rail__f7 in__f7 out1__f7 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X8 out1__f8 in__f8 rail__f8 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X9 rail__f9 in__f9 out1__f9 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X10 out1__f10 in__f10 rail__f10 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X11 rail__f11 in__f11 out1__f11 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X12 out2__f12 in__f12 rail__f12 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X13 rail__f13 in__f13 out2__f13 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X14 out2__f14 in__f14 rail__f14 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X15 rail__f15 in__f15 out2__f15 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X16 out2__f16 in__f16 rail__f16 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X17 rail__f17 in__f17 out2__f17 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X18 out2__f18 in__f18 rail__f18 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X19 rail__f19 in__f19 out2__f19 rail sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
Rw0 in in__f0 0.5
Rw1 in in__f0 2
Rw2 rail rail__f0 0.5
Rw3 in in__f1 0.5
Rw4 in in__f1 2
Rw5 rail rail__f1 0.5
Rw6 in in__f2 0.5
Rw7 in in__f2 2
Rw8 rail rail__f2 0.5
Rw9 in in__f3 0.5
Rw10 in in__f3 2
Rw11 rail rail__f3 0.5
Rw12 out1 out1__f4 0.5
Rw13 in in__f4 2
Rw14 rail rail__f4 0.5
Rw15 out1 out1__f5 0.5
Rw16 in in__f5 2
Rw17 rail rail__f5 0.5
Rw18 out1 out1__f6 0.5
Rw19 in in__f6 2
Rw20 rail rail__f6 0.5
Rw21 out1 out1__f7 0.5
Rw22 in in__f7 2
Rw23 rail rail__f7 0.5
Rw24 out1 out1__f8 0.5
Rw25 in in__f8 2
Rw26 rail rail__f8 0.5
Rw27 out1 out1__f9 0.5
Rw28 in in__f9 2
Rw29 rail rail__f9 0.5
Rw30 out1 out1__f10 0.5
Rw31 in in__f10 2
Rw32 rail rail__f10 0.5
Rw33 out1 out1__f11 0.5
Rw34 in in__f11 2
Rw35 rail rail__f11 0.5
Rw36 out2 out2__f12 0.5
Rw37 in in__f12 2
Rw38 rail rail__f12 0.5
Rw39 out2 out2__f13 0.5
Rw40 in in__f13 2
Rw41 rail rail__f13 0.5
Rw42 out2 out2__f14 0.5
Rw43 in in__f14 2
Rw44 rail rail__f14 0.5
Rw45 out2 out2__f15 0.5
Rw46 in in__f15 2
Rw47 rail rail__f15 0.5
Rw48 out2 out2__f16 0.5
Rw49 in in__f16 2
Rw50 rail rail__f16 0.5
Rw51 out2 out2__f17 0.5
Rw52 in in__f17 2
Rw53 rail rail__f17 0.5
Rw54 out2 out2__f18 0.5
Rw55 in in__f18 2
Rw56 rail rail__f18 0.5
Rw57 out2 out2__f19 0.5
Rw58 in in__f19 2
Rw59 rail rail__f19 0.5
C0 in__f0 rail 1e-15
C1 in__f1 rail 1e-15
C2 in__f2 rail 1e-15
C3 in__f3 rail 1e-15
C4 in__f4 rail 1e-15
C5 in__f5 rail 1e-15
C6 in__f6 rail 1e-15
C7 in__f7 rail 1e-15
C8 in__f8 rail 1e-15
C9 in__f9 rail 1e-15
C10 in__f10 rail 1e-15
C11 in__f11 rail 1e-15
C12 in__f12 rail 1e-15
C13 in__f13 rail 1e-15
C14 in__f14 rail 1e-15
C15 in__f15 rail 1e-15
C16 in__f16 rail 1e-15
C17 in__f17 rail 1e-15
C18 in__f18 rail 1e-15
C19 in__f19 rail 1e-15
.ends
