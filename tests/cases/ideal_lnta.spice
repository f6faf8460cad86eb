* Ideal transconductor with the ports of lnta
* A test input of the lnta bench, never signed off. Every part but the level-1 bleeder
* stand-ins is an ideal source, resistor or capacitor, so each figure of the bench has a value
* from the formula.
* The tests change the values of the .param card below in a copy. It holds no .if,
* because the tests load the kit's models for the C0 array in the same deck.

.param ideal_gm=2m ideal_cc=2p ideal_rbias=40k ideal_cgate=0.2p ideal_gmpole=1e13
+ ideal_ra=300k ideal_ca=15f ideal_rb=200k ideal_cb=20f ideal_swap=0 ideal_rdiff=100k
+ ideal_gcm=40u ideal_gstate=0 ideal_vcm=0.5 ideal_rsupply=1.8k ideal_gstart=0.5m ideal_tstart=0.5u
+ ideal_gsense=1m ideal_rsense=10k ideal_fsense=100meg ideal_gdrive=1m ideal_rcmfb=10k ideal_fcmfb=1meg
+ ideal_gsink=5u ideal_cgsink=1f ideal_cmoffset=20m ideal_gmn=2m ideal_vrail=5 ideal_idiff=0
+ ideal_vbleed=0.9 ideal_kbleed=0.05 ideal_kstate=0 ideal_gslow=10u ideal_rslow=1meg ideal_fslow=10k

* sink with a gate capacitance, so that its card name can start with X
.subckt ideal_sink d g s gm=1m cg=1f
gsink d s g s {gm}
cgate g s {cg}
.ends ideal_sink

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

.subckt lnta vdd vss inp inn outp outn vcm

* supply load and a start-up current that follows vdd through an RC
rsupply vdd vss {ideal_rsupply}
estart startin vss vdd vss 1
rstart startin start 1k
cstart start vss {ideal_tstart / 1k}
gstart vdd vss start vss {ideal_gstart}

* reset level and gate bias
vvcm vcm vss {ideal_vcm}
ebias bias vss vdd vss 0.5

* input coupling
ccouplep inp gp {ideal_cc}
ccouplen inn gn {ideal_cc}
rbiasp gp bias {ideal_rbias}
rbiasn gn bias {ideal_rbias}
cgatep gp vss {ideal_cgate}
cgaten gn vss {ideal_cgate}

* one transconductor a side, driven by its own gate through a pole; a rising gate draws current from its output.
* Both fall to nothing when the CMFB control leaves +-vrail, as a railed loop cuts off the bleeders of the real cell.
brailed railed vss v = v(cmfb) / {ideal_vrail}
edrivep drivepin vss gp bias 1
rdrivep drivepin drivep 1k
cdrivep drivep vss {1 / (2 * 3.14159265358979 * 1k * ideal_gmpole)}
bsidep outp vss i = {ideal_gm} * v(drivep, vss) / (1 + v(railed) * v(railed) * v(railed) * v(railed))
edriven drivenin vss gn bias 1
rdriven drivenin driven 1k
cdriven driven vss {1 / (2 * 3.14159265358979 * 1k * ideal_gmpole)}
bsiden outn vss i = {ideal_gmn} * v(driven, vss) / (1 + v(railed) * v(railed) * v(railed) * v(railed))

* output loads, side a on outp unless swapped
gloadp outp vss outp vss {1 / (ideal_ra + ideal_swap * (ideal_rb - ideal_ra))}
cloadp outp vss {ideal_ca + ideal_swap * (ideal_cb - ideal_ca)}
gloadn outn vss outn vss {1 / (ideal_rb + ideal_swap * (ideal_ra - ideal_rb))}
cloadn outn vss {ideal_cb + ideal_swap * (ideal_ca - ideal_cb)}
rdiff outp outn {ideal_rdiff}

* differential offset current
idiff outn outp dc {ideal_idiff}

* bleeders on a gate that follows the CMFB control, and the squared output difference when kstate is set
bbleed bgate vss v = {ideal_vbleed} + {ideal_kbleed} * v(cmfb) + {ideal_kstate} * v(outp, outn) * v(outp, outn)
vbleed bdrain vss 1
Xbleed bgate bdrain bdrain vss ideal_bleeder

* conductance of the common mode alone
bcmp outp vss i = {ideal_gcm} * ((v(outp) + v(outn)) / 2 - v(vcm))
bcmn outn vss i = {ideal_gcm} * ((v(outp) + v(outn)) / 2 - v(vcm))

* conductance between the outputs of +gstate at a 50 mV offset and -gstate at -50 mV
bstate outp outn i = {ideal_gstate / 0.1} * v(outp, outn) * v(outp, outn)

* common-mode feedback: sense stage and driver, each with one pole, and the two sinks
bsense vss cmsense i = {ideal_gsense} * ((v(outp) + v(outn)) / 2 - v(vcm) - {ideal_cmoffset})
rsense cmsense vss {ideal_rsense}
csense cmsense vss {1 / (2 * 3.14159265358979 * ideal_rsense * ideal_fsense)}
gdrive vss cmfb cmsense vss {ideal_gdrive}
rcmfb cmfb vss {ideal_rcmfb}
ccmfb cmfb vss {1 / (2 * 3.14159265358979 * ideal_rcmfb * ideal_fcmfb) - 2 * ideal_cgsink}
XMcmp outp cmfb vss ideal_sink gm={ideal_gsink} cg={ideal_cgsink}
XMcmn outn cmfb vss ideal_sink gm={ideal_gsink} cg={ideal_cgsink}

* slow common-mode feedback: cmfb integrated on cms through one pole, and two sinks on cms.
* The slow sinks take the gm of the fast ones, so at DC they add gslow*rslow times the fast sinks' current.
gslow vss cms cmfb vss {ideal_gslow}
rslow cms vss {ideal_rslow}
cslow cms vss {1 / (2 * 3.14159265358979 * ideal_rslow * ideal_fslow) - 2 * ideal_cgsink}
XMsob outp cms vss ideal_sink gm={ideal_gsink} cg={ideal_cgsink}
XMsos outn cms vss ideal_sink gm={ideal_gsink} cg={ideal_cgsink}

.ends lnta
