* Stand-in for the mirror_n2 schematic netlist, written for tests/test_matched.py in the form xschem writes
.subckt mirror_n2 in out1 out2 rail
*.PININFO in:B out1:B out2:B rail:B
XM_ref in in rail rail sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=4
XM_out1 out1 in rail rail sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
XM_out2 out2 in rail rail sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 m=8
.ends
