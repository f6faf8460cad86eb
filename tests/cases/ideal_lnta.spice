* Ideal transconductor with the ports of lnta
* A test input of the lnta bench, never signed off. Every part is an ideal source,
* resistor or capacitor, so each figure of the bench has a value from the formula.
* The tests change the values of the .param card below in a copy. It holds no .if,
* because the tests load the kit's models for the C0 array in the same deck.

.param ideal_gm=2m ideal_cc=2p ideal_rbias=40k ideal_cgate=0.2p ideal_gmpole=1e13
+ ideal_ra=300k ideal_ca=15f ideal_rb=200k ideal_cb=20f ideal_swap=0 ideal_rdiff=100k
+ ideal_gcm=40u ideal_gstate=0 ideal_vcm=0.5 ideal_rsupply=1.8k ideal_gstart=0.5m ideal_tstart=0.5u
+ ideal_gsense=1m ideal_rsense=10k ideal_fsense=100meg ideal_gdrive=1m ideal_rcmfb=10k ideal_fcmfb=1meg
+ ideal_gsink=5u ideal_cgsink=1f ideal_cmoffset=20m

* sink with a gate capacitance, so that its card name can start with X
.subckt ideal_sink d g s gm=1m cg=1f
gsink d s g s {gm}
cgate g s {cg}
.ends ideal_sink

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

* one transconductor a side, driven by its own gate through a pole; a rising gate draws current from its output
edrivep drivepin vss gp bias 1
rdrivep drivepin drivep 1k
cdrivep drivep vss {1 / (2 * 3.14159265358979 * 1k * ideal_gmpole)}
gsidep outp vss drivep vss {ideal_gm}
edriven drivenin vss gn bias 1
rdriven drivenin driven 1k
cdriven driven vss {1 / (2 * 3.14159265358979 * 1k * ideal_gmpole)}
gsiden outn vss driven vss {ideal_gm}

* output loads, side a on outp unless swapped
gloadp outp vss outp vss {1 / (ideal_ra + ideal_swap * (ideal_rb - ideal_ra))}
cloadp outp vss {ideal_ca + ideal_swap * (ideal_cb - ideal_ca)}
gloadn outn vss outn vss {1 / (ideal_rb + ideal_swap * (ideal_ra - ideal_rb))}
cloadn outn vss {ideal_cb + ideal_swap * (ideal_ca - ideal_cb)}
rdiff outp outn {ideal_rdiff}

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

.ends lnta
