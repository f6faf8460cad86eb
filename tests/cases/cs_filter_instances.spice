* Expected instances of cs_filter, compared card by card with the schematic netlist by tests/test_cs_filter_schematic.py
.subckt cs_filter vdd vss inp inn pha_p pha_n phb_p phb_n rsta rstb rda rdb outp outn
xlnta vdd vss inp inn op on vcm lnta
xca1 op pa1 pha_p vdd vss tgate_n2
xca2 on pa2 pha_p vdd vss tgate_n2
xca3 op pa2 pha_n vdd vss tgate_n2
xca4 on pa1 pha_n vdd vss tgate_n2
xcb1 op pb1 phb_p vdd vss tgate_n2
xcb2 on pb2 phb_p vdd vss tgate_n2
xcb3 op pb2 phb_n vdd vss tgate_n2
xcb4 on pb1 phb_n vdd vss tgate_n2
xrap pa1 pa2 rsta vdd vss tgate_n25
xra1 pa1 vcm rsta vdd vss tgate_n25
xra2 pa2 vcm rsta vdd vss tgate_n25
xrbp pb1 pb2 rstb vdd vss tgate_n25
xrb1 pb1 vcm rstb vdd vss tgate_n25
xrb2 pb2 vcm rstb vdd vss tgate_n25
xrda1 pa1 outp rda vdd vss tgate_n5
xrda2 pa2 outn rda vdd vss tgate_n5
xrdb1 pb1 outp rdb vdd vss tgate_n5
xrdb2 pb2 outn rdb vdd vss tgate_n5
xarray pa1 pa2 pb1 pb2 vss vss mimarray_c0
.ends
