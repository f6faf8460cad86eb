* Stand-in for the ccpair_p160 schematic netlist, written for tests/test_matched.py in the form xschem writes
.subckt ccpair_p160 da db ga gb s body
*.PININFO da:B db:B ga:I gb:I s:B body:B
XM_a da ga s body sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=32
XM_b db gb s body sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 m=32
.ends
