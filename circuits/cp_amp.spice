* Rail-to-rail folded-cascode op-amp with a class-A output stage
.subckt cp_amp vdd vss inp inn first out vbo ibias en

* local bias from 10 uA
XIenn enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBn ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode for 10 uA, Vov about 0.15 V
XBnp bp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 10 uA into the PMOS diode
XBp bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ diode for 10 uA, at half the density of XBn so the sources keep their headroom
XBcn vcn bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 5 uA for the NMOS cascode bias
XDcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ low W/L puts vcn a Vdsat above the mirror, long enough that M1 and M2 leave triode
XBcp vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 2.5 uA for the PMOS cascode bias, low density so it keeps its Vdsat at 125 C
XDcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ vcp near one standard Vt below the supply, and the low-Vt cascodes leave the sources their Vdsat
XOffp bp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ disable pulls the PMOS bias up
XOffn ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ disable pulls the NMOS bias down

* input pairs, inn raises first and lowers out so both loops feed back into inn
* 8 um2 pairs for offset, a low-Vt PMOS pair to cover the bottom of the range
XTn tn ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 5 uA, half the PMOS tail, which keeps op-amp B's replica loop near 60 degrees at code 0
XN1 f1 inn tn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN2 f2 inp tn vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTp tp bp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ 10 uA
XP1 g1 inn tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2 g2 inp tp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* folded cascode, 20 uA sources, each mirror side carrying 17.5 to 25 uA as the pairs hand over
XS1 f1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XS2 f2 bp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XC1 d1 vcp f1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XC2 first vcp f2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XK1 d1 vcn g1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XK2 first vcn g2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 g1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ wide for a low Vdsat, out of triode at every corner
XM2 g2 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output stage, with a zero in the compensation so that op-amp A keeps its margin with 1 pF on steer
* We copy vbo into a local diode at four times the reference, because the output device's gate
* hung on the 10 uA reference itself took 0.2 us to settle after standby.
XOr on1 vbo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ copy of the reference diode, 10 uA, off in op-amp B
XOd on1 on1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ diode as XBn
XOk og on1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74   $ 40 uA into the output diode
XOg og og vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74   $ output diode, 8 um fingers as XOp
XOpark og on1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ under 1 uA, holds the output off while the diode carries nothing, as in op-amp B
XOffo og en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ disable turns the output off
XOffd on1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ disable turns the output diode off
XOp out og vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38   $ 20 times the reference, at least 1.25 Icp of code 3 at ss and -40 C
XOn out first vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ sinks the output current and up to Icp more
XCc first cz sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF Miller capacitor
XRz cz out vss sky130_fd_pr__res_high_po w=1.41 l=14.10   $ about 3.3 kOhm, 10 squares at the filter's width, puts the zero near the output pole

* estimated wire loads
cwire_first first vss 10f
cwire_out out vss 10f
.ends cp_amp
