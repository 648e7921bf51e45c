* loop filter, R in series with C1 and C2 across, from vctrl to vss
.subckt lpf vctrl vss

* R of 15.7 kOhm at tt, 1.41 um wide and 66.9 um long (47 squares), the kit's
* fixed width, so the head resistance stays a small share of the total.
xr vctrl c1_top vss sky130_fd_pr__res_high_po w=1.41 l=66.9

* C1 of 25.8 pF, fifteen 29.2 um squares. Bottom plates (c1, met3) sit on vss,
* so their substrate capacitance loads neither node.
xc1_1 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_2 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_3 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_4 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_5 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_6 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_7 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_8 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_9 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_10 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_11 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_12 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_13 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_14 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2
xc1_15 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=29.2 l=29.2

* C2 of 0.87 pF. The loop needs 1.035 pF on vctrl, and we leave 150 fF for the
* pump output, the scf sampling switch and the oscillator's V-to-I input, 10 fF
* for the wire and 5 fF for the resistor's end.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20.7 l=20.7

* estimated wire load
cwire_vctrl vctrl vss 10f
.ends
