* Ideal charge sampler with the ports and structure of cs_filter
* A test input of the H(f) model and the benches, never signed off. The LNTA (xlnta) is a
* voltage-controlled current source from its gates gp, gn into the output nodes op, on,
* each loaded by ideal_cp to vss, and it gives the reset level vcm. The eight commutators
* carry the instance names and nets of the block, and each switch gate gn follows its en
* input, directly or through an ideal delay line. A commutator conducts only while gn is
* above 0.52 of the supply, so with gap-free phase inputs the two phases are both off for
* about 2 ps around each 50% point. Readout and reset are ideal switches (voltage-controlled
* conductances), C0 is an ideal capacitor. The LNTA also holds two level-1 bleeder
* stand-ins on a source of their own, whose current the gain bench reads in its held run.
* The tests change the values of the .param card below in a copy.

.param ideal_gm=2m ideal_c0a=5p ideal_c0b=4.5p ideal_cload=0 ideal_coupled=0 ideal_cc=2p ideal_rbias=40k
+ ideal_cgate=0.2p ideal_rread=1 ideal_rreset=1 ideal_vcm=0.5 ideal_rsupply=1.8k ideal_cp=1f
+ ideal_delay_p=0 ideal_delay_n=0

* ideal switch, on above half the supply
.subckt ideal_switch a b ctl vdd vss r=1
bswitch a b i = v(a, b) * (1e-12 + min(max(2 * v(ctl, vss) / v(vdd, vss) - 0.5, 0), 1) / r)
.ends ideal_switch

* commutator switch, on from 0.52 to 0.54 of the supply at its gate gn
.subckt ideal_commutator a b en vdd vss delay=0
* gate drive, through matched delay lines when either delay is set
.if (ideal_delay_p + ideal_delay_n > 0)
ebuffer drive vss en vss 1
tline drive vss gn vss z0=50 td={delay}
rmatch gn vss 50
.else
egate gn vss en vss 1
.endif

* Closed fraction of the switch, on a capacitor so that ngspice's step control puts time points at
* every switching instant. A step across an instant would average the currents of both phases.
bclosed closed vss v = min(max((v(gn, vss) / v(vdd, vss) - 0.52) / 0.02, 0), 1)
cclosed closed vss 100f
bswitch a b i = v(a, b) * (1e-12 + v(closed, vss) / 10)
.ends ideal_commutator

* bleeder stand-ins on a source of their own: level-1 nfets inside cells that give them the
* device names of the kit's nfet, so that the benches read their current as they read the real bleeders
.model ideal_nmos nmos level=1 vto=0.5 kp=100u
.subckt ideal_nfet d g s b
Msky130_fd_pr__nfet_01v8 d g s b ideal_nmos w=32u l=2u
.ends ideal_nfet
.subckt ideal_bleeder in out1 out2 rail
XM_out1 out1 in rail rail ideal_nfet
XM_out2 out2 in rail rail ideal_nfet
.ends ideal_bleeder

* LNTA with its reset level, optional coupling network and bleeder stand-ins
.subckt ideal_lnta vdd vss inp inn outp outn vcm
vlevel vcm vss {ideal_vcm}
vbleedgate bgate vss 0.9
vbleeddrain bdrain vss 1
Xbleed bgate bdrain bdrain vss ideal_bleeder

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

* Gm*v(gp,gn) into outp and out of outn
gout outn outp gp gn {ideal_gm}
cpp outp vss {ideal_cp}
cpn outn vss {ideal_cp}
.ends ideal_lnta

.subckt cs_filter vdd vss inp inn pha_p pha_n phb_p phb_n rsta rstb rda rdb outp outn

* supply load and LNTA
rsupply vdd vss {ideal_rsupply}
xlnta vdd vss inp inn op on vcm ideal_lnta

* commutators of path A
xca1 op pa1 pha_p vdd vss ideal_commutator delay={ideal_delay_p}
xca2 on pa2 pha_p vdd vss ideal_commutator delay={ideal_delay_p}
xca3 op pa2 pha_n vdd vss ideal_commutator delay={ideal_delay_n}
xca4 on pa1 pha_n vdd vss ideal_commutator delay={ideal_delay_n}

* commutators of path B
xcb1 op pb1 phb_p vdd vss ideal_commutator delay={ideal_delay_p}
xcb2 on pb2 phb_p vdd vss ideal_commutator delay={ideal_delay_p}
xcb3 op pb2 phb_n vdd vss ideal_commutator delay={ideal_delay_n}
xcb4 on pb1 phb_n vdd vss ideal_commutator delay={ideal_delay_n}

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
