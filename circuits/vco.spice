* Current-starved three-stage ring with a graded band bank
.subckt vco vdd vss vctrl band0 band1 band2 stby ivco_ref out

* standby inverse
Xstbyn_n stby_n stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic drive, minimum
Xstbyn_p stby_n stby vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic drive, minimum

* floor current from ivco_ref
Xpref ivco_ref ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 10 uA diode, long for matching
Xpfloor pfloor_d ivco_ref vdd vdd sky130_fd_pr__pfet_01v8 w=7.7 l=1 ad=2.233 as=2.233 pd=15.98 ps=15.98  ; floor near 75 uA, 7.7 times the reference
Xpfloor_en nfloor stby pfloor_d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; standby switch, small drop
Xnfloor_d nfloor nfloor vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; floor diode, long for matching
Xnfloor_m pbias nfloor vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; floor sink into pbias, 1:1

* control to current
Xnv pbias vctrl vdeg vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; wide for a low turn-on, long for flicker
Xrdeg vdeg vtail vss sky130_fd_pr__res_high_po w=0.35 l=5.7  ; about 6 kOhm, sets the gain above turn-on
Xnv_en vtail stby_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; standby switch, small drop

* bias rails for the starve devices
Xpbias_d pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; lvt and wide so Vsg stays near 0.9 V at 150 uA
Xpnb nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; copies pbias 1:1 into nbias
Xnbias_d nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; one sixth of a starve sink
Xpbias_off pbias stby_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby pull-up
Xnbias_off nbias stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby pull-down
Xnfloor_off nfloor stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; standby pull-down

* ring
Xsp1 sp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48  ; six times pbias, lvt for headroom, long for flicker
Xip1 ring1 ring3 sp1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; minimum length for speed, as the starve devices set the current
Xin1 ring1 ring3 sn1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; minimum length for speed, as the starve devices set the current
Xsn1 sn1 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32  ; six times nbias, long for flicker
Xcbase1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  ; fixed base, holds the bank ratio
Xsp2 sp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48  ; six times pbias, lvt for headroom, long for flicker
Xip2 ring2 ring1 sp2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; minimum length for speed, as the starve devices set the current
Xin2 ring2 ring1 sn2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; minimum length for speed, as the starve devices set the current
Xsn2 sn2 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32  ; six times nbias, long for flicker
Xcbase2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  ; fixed base, holds the bank ratio
Xsp3 sp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48  ; six times pbias, lvt for headroom, long for flicker
Xip3 ring3 ring2 sp3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; minimum length for speed, as the starve devices set the current
Xin3 ring3 ring2 sn3 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; minimum length for speed, as the starve devices set the current
Xsn3 sn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32  ; six times nbias, long for flicker
Xcbase3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5  ; fixed base, holds the bank ratio
Xring_off ring3 stby vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; holds the ring in standby

* band bank, group g switched in when the code is at least g
* Groups grow with the code so every step lowers the frequency by the same ratio.
Xcb1_1_0 ring1 bk1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_1_1 ring1 bk1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_1_2 ring1 bk1_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw1_1 bk1_1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; bank switch, scaled with its group
Xcb1_2_0 ring1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_2_1 ring1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_2_2 ring1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_2_3 ring1 bk1_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw1_2 bk1_2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; bank switch, scaled with its group
Xcb1_3_0 ring1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_3_1 ring1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_3_2 ring1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_3_3 ring1 bk1_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw1_3 bk1_3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; bank switch, scaled with its group
Xcb1_4_0 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_4_1 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_4_2 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_4_3 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_4_4 ring1 bk1_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw1_4 bk1_4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; bank switch, scaled with its group
Xcb1_5_0 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_5_1 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_5_2 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_5_3 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_5_4 ring1 bk1_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw1_5 bk1_5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; bank switch, scaled with its group
Xcb1_6_0 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_6_1 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_6_2 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_6_3 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_6_4 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_6_5 ring1 bk1_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw1_6 bk1_6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; bank switch, scaled with its group
Xcb1_7_0 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_7_1 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_7_2 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_7_3 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_7_4 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_7_5 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb1_7_6 ring1 bk1_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw1_7 bk1_7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; bank switch, scaled with its group
Xcb2_1_0 ring2 bk2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_1_1 ring2 bk2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_1_2 ring2 bk2_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw2_1 bk2_1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; bank switch, scaled with its group
Xcb2_2_0 ring2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_2_1 ring2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_2_2 ring2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_2_3 ring2 bk2_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw2_2 bk2_2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; bank switch, scaled with its group
Xcb2_3_0 ring2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_3_1 ring2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_3_2 ring2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_3_3 ring2 bk2_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw2_3 bk2_3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; bank switch, scaled with its group
Xcb2_4_0 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_4_1 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_4_2 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_4_3 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_4_4 ring2 bk2_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw2_4 bk2_4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; bank switch, scaled with its group
Xcb2_5_0 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_5_1 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_5_2 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_5_3 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_5_4 ring2 bk2_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw2_5 bk2_5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; bank switch, scaled with its group
Xcb2_6_0 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_6_1 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_6_2 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_6_3 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_6_4 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_6_5 ring2 bk2_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw2_6 bk2_6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; bank switch, scaled with its group
Xcb2_7_0 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_7_1 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_7_2 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_7_3 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_7_4 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_7_5 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb2_7_6 ring2 bk2_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw2_7 bk2_7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; bank switch, scaled with its group
Xcb3_1_0 ring3 bk3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_1_1 ring3 bk3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_1_2 ring3 bk3_1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw3_1 bk3_1 therm1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; bank switch, scaled with its group
Xcb3_2_0 ring3 bk3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_2_1 ring3 bk3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_2_2 ring3 bk3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_2_3 ring3 bk3_2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw3_2 bk3_2 therm2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; bank switch, scaled with its group
Xcb3_3_0 ring3 bk3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_3_1 ring3 bk3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_3_2 ring3 bk3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_3_3 ring3 bk3_3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw3_3 bk3_3 therm3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; bank switch, scaled with its group
Xcb3_4_0 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_4_1 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_4_2 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_4_3 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_4_4 ring3 bk3_4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw3_4 bk3_4 therm4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; bank switch, scaled with its group
Xcb3_5_0 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_5_1 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_5_2 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_5_3 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_5_4 ring3 bk3_5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw3_5 bk3_5 therm5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; bank switch, scaled with its group
Xcb3_6_0 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_6_1 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_6_2 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_6_3 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_6_4 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_6_5 ring3 bk3_6 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw3_6 bk3_6 therm6 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; bank switch, scaled with its group
Xcb3_7_0 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_7_1 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_7_2 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_7_3 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_7_4 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_7_5 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xcb3_7_6 ring3 bk3_7 sky130_fd_pr__cap_mim_m3_1 w=1 l=1  ; bank unit
Xsw3_7 bk3_7 therm7 vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; bank switch, scaled with its group

* thermometer decoder
Xbi2n bandn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic, minimum
Xbi2p bandn2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic, minimum
Xt1n0 thermn1 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic, minimum
Xt1n1 thermn1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic, minimum
Xt1n2 thermn1 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic, minimum
Xt1p0 t1a band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; logic, series stack of three
Xt1p1 t1b band1 t1a vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; logic, series stack of three
Xt1p2 thermn1 band2 t1b vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  ; logic, series stack of three
Xt2n1 thermn2 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic, minimum
Xt2n2 thermn2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic, minimum
Xt2p1 t2a band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; logic, series stack of two
Xt2p2 thermn2 band2 t2a vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; logic, series stack of two
Xt3n1 thermn3 band1 t3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic, series stack of two
Xt3n0 t3a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic, series stack of two
Xt3n2 thermn3 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; static logic, minimum
Xt3p1 t3b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; logic, series stack of two
Xt3p0 t3b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; logic, series stack of two
Xt3p2 thermn3 band2 t3b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; logic, series stack of two
* thermn4 is bandn2
Xt5n1 t5a band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic, series stack of two
Xt5n0 t5a band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic, series stack of two
Xt5n2 thermn5 band2 t5a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic, series stack of two
Xt5p1 t5b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; logic, series stack of two
Xt5p0 thermn5 band0 t5b vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; logic, series stack of two
Xt5p2 thermn5 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic, minimum
Xt6n1 t6a band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic, series stack of two
Xt6n2 thermn6 band2 t6a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; logic, series stack of two
Xt6p1 thermn6 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic, minimum
Xt6p2 thermn6 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic, minimum
Xt7n0 t7a band0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; logic, series stack of three
Xt7n1 t7b band1 t7a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; logic, series stack of three
Xt7n2 thermn7 band2 t7b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; logic, series stack of three
Xt7p0 thermn7 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic, minimum
Xt7p1 thermn7 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic, minimum
Xt7p2 thermn7 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; static logic, minimum
Xtd1n therm1 thermn1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives three bank switches
Xtd1p therm1 thermn1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives three bank switches
Xtd2n therm2 thermn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives three bank switches
Xtd2p therm2 thermn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives three bank switches
Xtd3n therm3 thermn3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives three bank switches
Xtd3p therm3 thermn3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives three bank switches
Xtd4n therm4 bandn2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives three bank switches
Xtd4p therm4 bandn2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives three bank switches
Xtd5n therm5 thermn5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives three bank switches
Xtd5p therm5 thermn5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives three bank switches
Xtd6n therm6 thermn6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives three bank switches
Xtd6p therm6 thermn6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives three bank switches
Xtd7n therm7 thermn7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; drives three bank switches
Xtd7p therm7 thermn7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  ; drives three bank switches

* restoring inverters
Xo1n outn ring3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; small, light load on the ring
Xo1p outn ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; small, light load on the ring
Xo2n out outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; drives about 10 fF with sharp edges
Xo2p out outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; drives about 10 fF with sharp edges

* wire loads
cwire_out out vss 10f  ; estimated wire load
.ends vco
