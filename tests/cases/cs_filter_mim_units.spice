* cs_filter with its C0 drawn as MIM units in a subcircuit, for the C0 reading
* Path A has two anti-parallel halves of two units each, path B has three units,
* one of them on a piece of an extracted plate net, and two dummy units sit between
* the dummy net and the plates. The wiring capacitors between the plates are not C0.
.subckt unit_pair top bot
xu1 top bot sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xu2 top bot sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends unit_pair

.subckt c0_array a1 a2 b1 b2 dummy b1__2
xhalf1 a1 a2 unit_pair
xhalf2 a2 a1 unit_pair
xb1 b1 b2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xb2 b2 b1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xb3 b1__2
+ b2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd1 dummy a1 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xd2 dummy b2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends c0_array

.subckt cs_filter vdd vss inp inn pha_p pha_n phb_p phb_n rsta rstb rda rdb outp outn
xarray pa1 pa2 pb1 pb2 vss pb1__2 c0_array
cwire pa1 vss 20f
cplates pa1 pa2 3f
cplates_b pb1__2 pb2 2f
.ends cs_filter
