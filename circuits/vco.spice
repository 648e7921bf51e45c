* Current-starved three-stage ring with a graded band bank
.subckt vco vdd vss vctrl band0 band1 band2 stby ivco_ref out

* standby inverse
Xstbyn_n stby_n stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xstbyn_p stby_n stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* floor current from ivco_ref
* The floor sets the bottom of each band and grows by half from cold to hot with the
* bias. We drop part of it in band 7, so the lowest band still reaches below 600 MHz
* at ff and 125 C while the other bands keep the whole floor. The floor diode and its
* filter keep running in standby, so the filter is settled at the wake.
Xpref ivco_ref ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=1 ad=1.421 as=1.421 pd=10.38 ps=10.38  ; 40 uA diode, long for matching, 4.9 for the floor the bands were set with
Xpfloor nfloor ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  ; 45 uA in every band
Xpfloor_upper pfloor_u ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.78 ps=6.78  ; 32 uA more in bands 0 to 6
Xpfloor_band nfloor therm7 pfloor_u vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; band switch, small drop
Xnfloor_d nfloor nfloor vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; floor diode, large as the sink
* floor filter
* The floor carries no vctrl, so we filter the sink's gate with two RC sections near 0.8 MHz,
* which take the noise of the beta multiplier, ivco_ref and the floor mirrors off the band
* above the loop's crossover. By their time constants two short sections come within 0.5%
* by the first band trial, 1.5 us after the supply, where one pole low enough for the same
* noise would not.
Xrfloor1 nfloor nfloor_f1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=15  ; about 110 kOhm
Xcfloor1 nfloor_f1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF, 0.2 us
Xrfloor2 nfloor_f1 nfloor_f vss sky130_fd_pr__res_xhigh_po w=0.35 l=60  ; about 440 kOhm, four times the first so it loads it little
Xcfloor2 nfloor_f vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  ; 0.45 pF, 0.2 us
Xnfloor_m floor_sink nfloor_f vss vss sky130_fd_pr__nfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58  ; floor sink, large for flicker, 7:8 for the floor the bands were set with
* The sink keeps its current in standby and we steer it away from pbias, because stopping
* it moved its gate through its own capacitance and the floor took the filter's time to
* return. It is parked in a diode like pbias's, so its drain stays within a few mV of its
* running level at mid-rail. Parked at vdd, the drain stepped 40 to 80 mV at every wake,
* which kicked the filtered gate through the sink's overlap capacitance, and the ring
* drifted by 70 to 90 ppm over the following microsecond.
Xnfloor_run pbias stby_n floor_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; into pbias when awake
Xnfloor_park floor_park stby floor_sink vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; into the replica in standby, the same drop as the run switch
Xpfloor_park floor_park floor_park vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; pbias's diode scaled to the floor alone, 6 centres it at mid-rail at every corner

* control to current
Xnv pbias vctrl vdeg vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; wide for a low turn-on, long for flicker
Xrdeg vdeg vtail vss sky130_fd_pr__res_high_po w=0.35 l=5.7  ; about 6 kOhm, sets the gain above turn-on
Xnv_en vtail stby_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; standby switch, small drop

* bias rails for the starve devices
Xpbias_d pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; lvt and wide so Vsg stays near 0.9 V at 150 uA
Xpnb nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.5 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96  ; two starve p devices, twelve times pbias into nbias for less noise on it
Xnbias_d nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64  ; two starve sinks, so each sink carries half of it
Xpbias_off pbias stby_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby pull-up
Xnbias_off nbias stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby pull-down

* ring stages
* Starve devices six times the bias rails, lvt p for headroom, and long for flicker.
* Inverters at minimum length for speed, as the starve devices set the current.
* Fixed base capacitance on each stage sets the bank ratio, with the wire estimate below counted in it.
Xsp1 sp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
Xip1 ring1 ring3 sp1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xin1 ring1 ring3 sn1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsn1 sn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xcbase1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsp2 sp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
Xip2 ring2 ring1 sp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xin2 ring2 ring1 sn2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsn2 sn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xcbase2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsp3 sp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
Xip3 ring3 ring2 sp3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xin3 ring3 ring2 sn3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsn3 sn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
Xcbase3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xring_off ring3 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds the ring in standby

* plate keeper bias
* An off group's bottom plate has no DC path. Left floating it rode the ring swing, clamped
* below vss through the switch's junction and crept for microseconds after every wake. A
* minimum PMOS from vdd on every plate holds the top of the plate's swing at vdd, so the
* plate swings from about 0.5 V to just above vdd and the junction stays reverse-biased.
* The keepers run in subthreshold from their own diode, because a longer device's channel
* couples the plate to its gate and a resistor's body loads the plate, both moving the band.
Xkeep_sink vkeep nfloor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; about 2 uA from the floor diode, as long as the ss model allows (20 um fails its parameter check at 125 C)
Xkeep_d vkeep vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38  ; twenty keepers wide, each keeper then near 0.2 uA

* band bank, group g switched in when the code is at least g
* Groups grow with the code so every step lowers the frequency by the same ratio.
* Units of 1 by 1 um MIM, each group's switch 0.5 um wide for each unit, and a keeper
* on each plate that only adds its current to an on switch.
Xcb1_1_0 ring1 bk1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_1_1 ring1 bk1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_1_2 ring1 bk1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw1_1 bk1_1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xkeep1_1 bk1_1 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_2_0 ring1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_2_1 ring1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_2_2 ring1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_2_3 ring1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw1_2 bk1_2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkeep1_2 bk1_2 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_3_0 ring1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_3_1 ring1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_3_2 ring1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_3_3 ring1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw1_3 bk1_3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkeep1_3 bk1_3 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_4_0 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_4_1 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_4_2 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_4_3 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_4_4 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw1_4 bk1_4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xkeep1_4 bk1_4 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_5_0 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_5_1 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_5_2 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_5_3 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_5_4 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw1_5 bk1_5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xkeep1_5 bk1_5 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_6_0 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_6_1 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_6_2 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_6_3 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_6_4 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_6_5 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw1_6 bk1_6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xkeep1_6 bk1_6 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb1_7_0 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_7_1 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_7_2 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_7_3 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_7_4 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_7_5 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb1_7_6 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw1_7 bk1_7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xkeep1_7 bk1_7 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_1_0 ring2 bk2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_1_1 ring2 bk2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_1_2 ring2 bk2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw2_1 bk2_1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xkeep2_1 bk2_1 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_2_0 ring2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_2_1 ring2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_2_2 ring2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_2_3 ring2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw2_2 bk2_2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkeep2_2 bk2_2 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_3_0 ring2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_3_1 ring2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_3_2 ring2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_3_3 ring2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw2_3 bk2_3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkeep2_3 bk2_3 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_4_0 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_4_1 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_4_2 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_4_3 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_4_4 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw2_4 bk2_4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xkeep2_4 bk2_4 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_5_0 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_5_1 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_5_2 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_5_3 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_5_4 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw2_5 bk2_5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xkeep2_5 bk2_5 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_6_0 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_6_1 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_6_2 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_6_3 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_6_4 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_6_5 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw2_6 bk2_6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xkeep2_6 bk2_6 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb2_7_0 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_7_1 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_7_2 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_7_3 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_7_4 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_7_5 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb2_7_6 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw2_7 bk2_7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xkeep2_7 bk2_7 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_1_0 ring3 bk3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_1_1 ring3 bk3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_1_2 ring3 bk3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw3_1 bk3_1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xkeep3_1 bk3_1 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_2_0 ring3 bk3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_2_1 ring3 bk3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_2_2 ring3 bk3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_2_3 ring3 bk3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw3_2 bk3_2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkeep3_2 bk3_2 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_3_0 ring3 bk3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_3_1 ring3 bk3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_3_2 ring3 bk3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_3_3 ring3 bk3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw3_3 bk3_3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xkeep3_3 bk3_3 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_4_0 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_4_1 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_4_2 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_4_3 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_4_4 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw3_4 bk3_4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xkeep3_4 bk3_4 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_5_0 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_5_1 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_5_2 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_5_3 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_5_4 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw3_5 bk3_5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xkeep3_5 bk3_5 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_6_0 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_6_1 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_6_2 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_6_3 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_6_4 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_6_5 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw3_6 bk3_6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xkeep3_6 bk3_6 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb3_7_0 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_7_1 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_7_2 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_7_3 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_7_4 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_7_5 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xcb3_7_6 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
Xsw3_7 bk3_7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
Xkeep3_7 bk3_7 vkeep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* thermometer decoder, minimum static gates with each series stack widened by its depth
Xbi2n bandn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbi2p bandn2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt1n0 thermn1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1n1 thermn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1n2 thermn1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt1p0 t1a band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xt1p1 t1b band1 t1a vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xt1p2 thermn1 band2 t1b vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xt2n1 thermn2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt2n2 thermn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt2p1 t2a band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xt2p2 thermn2 band2 t2a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xt3n1 thermn3 band1 t3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt3n0 t3a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt3n2 thermn3 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xt3p1 t3b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xt3p0 t3b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xt3p2 thermn3 band2 t3b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* thermn4 is bandn2
Xt5n1 t5a band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt5n0 t5a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt5n2 thermn5 band2 t5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt5p1 t5b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xt5p0 thermn5 band0 t5b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xt5p2 thermn5 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt6n1 t6a band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt6n2 thermn6 band2 t6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt6p1 thermn6 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt6p2 thermn6 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt7n0 t7a band0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xt7n1 t7b band1 t7a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xt7n2 thermn7 band2 t7b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xt7p0 thermn7 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt7p1 thermn7 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xt7p2 thermn7 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bank switch drivers, three switches each and the floor switch on therm7
Xtd1n therm1 thermn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtd1p therm1 thermn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtd2n therm2 thermn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtd2p therm2 thermn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtd3n therm3 thermn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtd3p therm3 thermn3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtd4n therm4 bandn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtd4p therm4 bandn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtd5n therm5 thermn5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtd5p therm5 thermn5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtd6n therm6 thermn6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtd6p therm6 thermn6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtd7n therm7 thermn7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtd7p therm7 thermn7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* restoring inverters
* first one small, a light load on the ring
Xo1n outn ring3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xo1p outn ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* second one drives about 30 fF of prescaler clock, buffer input and wire
Xo2n out outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo2p out outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
* A ring node runs about 50 um over its stage's bank to the next stage, near 0.1 fF/um.
cwire_ring1 ring1 vss 5f
cwire_ring2 ring2 vss 5f
cwire_ring3 ring3 vss 5f
* A bank node is a strap of about 10 um from its group's bottom plates to the switch.
cwire_bk1_1 bk1_1 vss 1f
cwire_bk1_2 bk1_2 vss 1f
cwire_bk1_3 bk1_3 vss 1f
cwire_bk1_4 bk1_4 vss 1f
cwire_bk1_5 bk1_5 vss 1f
cwire_bk1_6 bk1_6 vss 1f
cwire_bk1_7 bk1_7 vss 1f
cwire_bk2_1 bk2_1 vss 1f
cwire_bk2_2 bk2_2 vss 1f
cwire_bk2_3 bk2_3 vss 1f
cwire_bk2_4 bk2_4 vss 1f
cwire_bk2_5 bk2_5 vss 1f
cwire_bk2_6 bk2_6 vss 1f
cwire_bk2_7 bk2_7 vss 1f
cwire_bk3_1 bk3_1 vss 1f
cwire_bk3_2 bk3_2 vss 1f
cwire_bk3_3 bk3_3 vss 1f
cwire_bk3_4 bk3_4 vss 1f
cwire_bk3_5 bk3_5 vss 1f
cwire_bk3_6 bk3_6 vss 1f
cwire_bk3_7 bk3_7 vss 1f
* The keeper bias runs about 100 um along the bank to its keepers.
cwire_vkeep vkeep vss 10f
cwire_out out vss 10f
.ends vco
