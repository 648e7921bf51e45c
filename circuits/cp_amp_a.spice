* Op-amp A: rail-to-rail folded cascode with a class-A output, degenerated loads for a low offset
.subckt cp_amp_a vdd vss inp inn first out vbo ibias en

* We degenerate the folded sources and the NMOS mirror, so that the loads' threshold
* mismatch reaches the input divided by their gm times R. The cascode biases move with the drops.
* local bias from 10 uA, running through standby
XBn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode for 10 uA, Vov about 0.15 V
XBnp bp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA into the PMOS diode
XBp bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ diode for 10 uA, as in cp_amp
XBcn vcn bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 5 uA for the NMOS cascode bias
XDcn vcn vcn sdcn vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ low W/L puts vcn a Vdsat above the mirror, as in cp_amp
XRdcn sdcn vss vss sky130_fd_pr__res_high_po w=0.5 l=46   $ 30 kOhm lifts vcn by the mirror's 0.15 V of degeneration
XBns bs ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA into the sources' diode
XBs bs bs sbs vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ diode for the folded sources, a quarter of their size
XRbs vdd sbs vss sky130_fd_pr__res_high_po w=0.5 l=61   $ 40 kOhm, the sources' 0.2 V of degeneration at a quarter of their current
XBcp vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2.5 uA for the PMOS cascode bias
XDcp vcp vcp sdcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ vcp near one standard Vt below its resistor, as in cp_amp
XRdcp vdd sdcp vss sky130_fd_pr__res_high_po w=0.5 l=61   $ 40 kOhm drops vcp by half the sources' drop, which splits the headroom between sources and cascodes when hot

* input pairs, inn raises first and lowers out so the loop feeds back into inn
* 32 um2 pairs, four times cp_amp's, for offset, wide so that both run near weak inversion
XTn tn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA, as in cp_amp
XN1 f1 inn tn vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XN2 f2 inp tn vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XTp tp bp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 10 uA
XP1 g1 inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XP2 g2 inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* folded cascode, 20 uA sources, each mirror side carrying 17.5 to 25 uA as the pairs hand over
XS1 f1 bs s1 vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XS2 f2 bs s2 vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XRs1 vdd s1 vss sky130_fd_pr__res_high_po w=2 l=60   $ 10 kOhm, 120 um2 so the pair of resistors matches within 0.3%
XRs2 vdd s2 vss sky130_fd_pr__res_high_po w=2 l=60
XC1 d1 vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2 first vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XK1 d1 vcn g1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK2 first vcn g2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 g1 d1 m1 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ twice cp_amp's width, so d1 sits low enough above the degeneration for XC1
XM2 g2 d1 m2 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XRm1 m1 vss vss sky130_fd_pr__res_high_po w=2 l=41   $ 6.9 kOhm, 0.15 V at 22 uA, 82 um2 for matching
XRm2 m2 vss vss sky130_fd_pr__res_high_po w=2 l=41

* output stage, with a zero in the compensation so that it keeps its margin with 1 pF on steer
* We copy vbo into a local diode at four times the reference, because the output device's gate
* hung on the 10 uA reference itself took 0.2 us to settle after standby.
* In standby en opens the larger leg of XOk, and the output keeps a quarter of its current so
* the loop stays closed on steer.
XOr on1 vbo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copy of the reference diode, 10 uA
XOd on1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode as XBn
XOk og on1 ok vss sky130_fd_pr__nfet_01v8 w=12 l=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16   $ 30 uA into the output diode while running, 4 um fingers as XOd
XOks og on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA, always on
XOsw ok en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ under 10 mV at 30 uA
XOg og og vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ output diode, 8 um fingers as XOp
XOp out og vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38   $ 20 times the reference, at least 1.25 Icp of code 3 at ss and -40 C
XOn out first vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ sinks the output current and up to Icp more
XCc first cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF Miller capacitor
XRz cz out vss sky130_fd_pr__res_high_po w=1.41 l=14.10   $ about 3.3 kOhm, puts the zero near the output pole

* estimated wire loads
cwire_first first vss 10f
cwire_out out vss 10f
.ends cp_amp_a
