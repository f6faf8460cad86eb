* Output nodes of cs_filter with known admittances
* A test input of the Cp and gout reading in salve/characterize/cs_filter.py, never signed off.
* The LNTA outputs op and on each carry their own R and C to vss, unequal on the two sides,
* and rbridge joins them, so the differential-mode admittance per side, 2*Y1*Y2/(Y1 + Y2) +
* 2/rbridge, differs from the admittance of either side alone. Every other port is held by a
* resistor so that the operating point exists.

.subckt cs_filter vdd vss inp inn pha_p pha_n phb_p phb_n rsta rstb rda rdb outp outn
rop op vss 200k
cop op vss 20f
ron on vss 400k
con on vss 35f
rbridge op on 1meg
routp outp vss 1meg
routn outn vss 1meg
* plates of C0, which the benches look for
ca pa1 pa2 5p
cb pb1 pb2 5p
ra1 pa1 vss 1meg
ra2 pa2 vss 1meg
rb1 pb1 vss 1meg
rb2 pb2 vss 1meg
.ends
