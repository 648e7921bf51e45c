* Loop filter, R and C1 in series with C2 across, from vctrl to vss
.subckt lpf vctrl c1_top vss

* R, 10.0 kOhm at tt
* We draw it at 1.41 um, a width the kit draws, and the bias draws its V-to-I resistor
* from the same unit, so Icp R does not follow the resistor corner.
xr vctrl c1_top vss sky130_fd_pr__res_high_po w=1.41 l=42.2

* C1, 40.1 pF in twenty 31.5 um squares
* The bottom plates (met3) sit on vss, so their substrate capacitance loads neither node.
xc1_1 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_2 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_3 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_4 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_5 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_6 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_7 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_8 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_9 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_10 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_11 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_12 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_13 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_14 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_15 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_16 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_17 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_18 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_19 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1_20 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* C2, 1.43 pF drawn
* The loop wants 1.6 pF on vctrl, and the rest is load: 150 fF for the pump output,
* the scf sampling switch and the oscillator's V-to-I input, 10 fF of wire and 5 fF
* for the resistor's end.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=26.6 l=26.6

cwire_vctrl vctrl vss 10f $ estimated wire load
cwire_c1_top c1_top vss 10f $ estimated wire load to the preset switch
.ends
