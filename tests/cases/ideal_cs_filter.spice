* Ideal charge sampler with the ports of cs_filter
* A test input of the H(f) model and the benches, never signed off. The transconductor and
* both commutators are voltage-controlled current sources whose sign follows the phase
* inputs, so each commutation falls at the 50% point of its edges. Readout and reset are
* ideal switches (voltage-controlled conductances), C0 is an ideal capacitor. The tests
* change the values of the .param card below in a copy.

.param ideal_gm=2m ideal_c0a=5p ideal_c0b=4.5p ideal_cload=0 ideal_coupled=0 ideal_cc=2p ideal_rbias=40k
+ ideal_cgate=0.2p ideal_rread=1 ideal_rreset=1 ideal_vcm=0.5 ideal_rsupply=1.8k

* ideal switch, on above half the supply
.subckt ideal_switch a b ctl vdd vss r=1
bswitch a b i = v(a, b) * (1e-12 + min(max(2 * v(ctl, vss) / v(vdd, vss) - 0.5, 0), 1) / r)
.ends ideal_switch

.subckt cs_filter vdd vss inp inn pha_p pha_n phb_p phb_n rsta rstb rda rdb outp outn

* supply load and reset level
rsupply vdd vss {ideal_rsupply}
vcm vcm vss {ideal_vcm}

* input, direct or through the coupling network
.if (ideal_coupled == 1)
ccouplep inp gp {ideal_cc}
ccouplen inn gn {ideal_cc}
rbiasp gp vcm {ideal_rbias}
rbiasn gn vcm {ideal_rbias}
cgatep gp vss {ideal_cgate}
cgaten gn vss {ideal_cgate}
.else
vlinkp inp gp 0
vlinkn inn gn 0
.endif

* transconductor and commutators: Gm*v(gp,gn) into plate 1 while the plus phase is high
bsteera pa2 pa1 i = {ideal_gm} * v(gp, gn) * v(pha_p, pha_n) / v(vdd, vss)
bsteerb pb2 pb1 i = {ideal_gm} * v(gp, gn) * v(phb_p, phb_n) / v(vdd, vss)

* sampling capacitors
ca pa1 pa2 {ideal_c0a}
cb pb1 pb2 {ideal_c0b}

* reset across the plates and to the reset level
xresetap pa1 pa2 rsta vdd vss ideal_switch r={ideal_rreset}
xreseta1 pa1 vcm rsta vdd vss ideal_switch r={ideal_rreset}
xreseta2 pa2 vcm rsta vdd vss ideal_switch r={ideal_rreset}
xresetbp pb1 pb2 rstb vdd vss ideal_switch r={ideal_rreset}
xresetb1 pb1 vcm rstb vdd vss ideal_switch r={ideal_rreset}
xresetb2 pb2 vcm rstb vdd vss ideal_switch r={ideal_rreset}

* readout to the shared outputs
xreada1 pa1 outp rda vdd vss ideal_switch r={ideal_rread}
xreada2 pa2 outn rda vdd vss ideal_switch r={ideal_rread}
xreadb1 pb1 outp rdb vdd vss ideal_switch r={ideal_rread}
xreadb2 pb2 outn rdb vdd vss ideal_switch r={ideal_rread}

* output load beside the bench's own
.if (ideal_cload > 0)
cloadp outp vss {ideal_cload}
cloadn outn vss {ideal_cload}
.endif

.ends cs_filter
