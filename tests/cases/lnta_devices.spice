* LNTA device list that xschem/lnta.sch must netlist to
* Written from the design in doc/lnta.md. tests/test_lnta_schematic.py compares
* the .subckt lnta of build/spice/lnta.spice with it card by card.
* Each transistor card is one finger of width W, with m the number of fingers.
* Signed-off cells: ccpair_p160 (da db ga gb s body), mirror_nb and mirror_ns (in out1 out2 rail)
.subckt lnta vdd vss inp inn outp outn vcm
* beta-multiplier reference
XMref1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=4
XMref2 pb nb1 nr vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=32
XRref nr vss vss sky130_fd_pr__res_high_po_0p35 L=9.5 mult=1 m=1
XMref3 nb1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=4
XMref4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 m=4
* start-up
XMst1 st vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 m=1
XMst2 st nb1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=8
XMst3 pb st vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 m=1
* fixed bias currents
XMfbb vbb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=8
XMfbn vbn pb vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=2 nf=1 m=2
XMfbc vbnc pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=2
XMfbm vbbm pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=6
XMfta ta pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=4
XMftb tb pb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 m=4
XMfpc vbpc nb1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 m=4
* replica bias diodes and cascode bias diodes
XMdbb vbb vbb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2
XMdbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=2
XMdnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 m=1
XMdpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 m=1
* input bias replica at 1/8 of one side, on the fixed bias
XMrep1 rp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1 m=4
XMrep2 rp vbb vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2
XMrep3 vbp vbpc rp vdd sky130_fd_pr__pfet_01v8 W=1.125 L=0.25 nf=1 m=2
XMrep4 vbp vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 m=2
* input coupling, MIM top plate on the gate
XCcp gp inp sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=3
XCcn gn inn sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=3
XRbp gp vbp vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRbn gn vbp vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
* input pair, bleeders, cascodes and sinks
Xpair dpp dpn gp gn vdd vdd ccpair_p160
Xbleed vbbm dpp dpn vss mirror_nb
XMpcp outp vbpc dpp vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 m=6
XMpcn outn vbpc dpn vdd sky130_fd_pr__pfet_01v8 W=3 L=0.25 nf=1 m=6
XMncp outp vbnc snp vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=2
XMncn outn vbnc snn vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 m=2
Xsink vbns snp snn vss mirror_ns
* fast common-mode path
XMsa1 cmfbx outp ta vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 m=4
XMsa2 cmfb vcm ta vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 m=4
XMsb1 cmfbx outn tb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 m=4
XMsb2 cmfb vcm tb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 m=4
XMcmd cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=3
XMcmx cmfbx cmfbx vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=3
XMcmp snp cmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=3
XMcmn snn cmfb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 m=3
* slow common-mode path, its integrating node cms and its output devices
XMxa cms cmfb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 m=1
XMxb cmsp cmfbx vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 m=1
XMxq cms cmsp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 m=1
XMxp cmsp cmsp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 nf=1 m=1
XCslow cms vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 m=1
XCslowd vdd cms sky130_fd_pr__cap_mim_m3_1 W=15 L=15 m=1
XMsob vbbm cms vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=2
XMsos vbns cms vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 m=3
* reset level divider and decoupling
XRtop vdd vcm vss sky130_fd_pr__res_high_po_0p35 L=70 mult=1 m=1
XRbot vcm vss vss sky130_fd_pr__res_high_po_0p35 L=29 mult=1 m=1
XCdec vcm vss sky130_fd_pr__cap_mim_m3_1 W=29 L=29 m=7
.ends lnta
