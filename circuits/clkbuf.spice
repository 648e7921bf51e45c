* Four-stage tapered inverter chain from the oscillator to the sampling switch
.subckt clkbuf vdd vss in out
* first stage small, about 4 fF on the restoring inverter
xps1 b1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.62 l=0.15 ad=0.4698 as=0.4698 pd=3.82 ps=3.82
xns1 b1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* taper of about 2.8
xps2 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xns2 b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
* taper of about 2.5
xps3 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 nf=3 ad=2.175 as=2.175 pd=17.32 ps=17.32
xns3 b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* taper of 2.4, 60 ps edges into the 20 um switch gate and 50 fF of wire at ss_hot
xps4 out b3 vdd vdd sky130_fd_pr__pfet_01v8 w=27.5 l=0.15 nf=7 ad=4.5571 as=4.5571 pd=36.0686 ps=36.0686
xns4 out b3 vss vss sky130_fd_pr__nfet_01v8 w=11.0 l=0.15 nf=3 ad=2.1267 as=2.1267 pd=16.9867 ps=16.9867
cwire_out out vss 5f ; estimated wire load
.ends
