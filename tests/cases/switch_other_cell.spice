* tgate_n2 alone, for a run that asks for tgate_n5
.subckt tgate_n2 a b en vdd vss
X0 b gn a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 gn enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 gn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
X3 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends tgate_n2
