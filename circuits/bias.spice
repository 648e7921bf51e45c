* Beta-multiplier bias, bandgap pump current matched to the filter resistor, and a buffered mid-rail level
.subckt bias vdd vss icp_ref iamp_ref ivco_ref vmid

* beta multiplier core, 40 uA a branch
* Four times the unit current at the unit's densities, so nb and pb sit where they did
* and every 10 uA mirror keeps its size, while the core's noise falls by half against
* its current. The oscillator's floor follows this core, so its noise reaches the ring.
* p mirror at 1 uA/um, gm/ID 9, Vsg 0.6 for headroom at 1.71 V
xcore_pd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcore_pm nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xcore_n1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units at 1.25 uA/um for Vdsat under 0.2 V
xcore_n4 pb nb ns vss sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ K = 4
* core resistor, four of the unit that set 10 uA
xcore_r1 ns vss vss sky130_fd_pr__res_high_po w=0.35 l=6.8
xcore_r2 ns vss vss sky130_fd_pr__res_high_po w=0.35 l=6.8
xcore_r3 ns vss vss sky130_fd_pr__res_high_po w=0.35 l=6.8
xcore_r4 ns vss vss sky130_fd_pr__res_high_po w=0.35 l=6.8

* start-up, off once nb is up
xstart_pull st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xstart_sense st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once nb is up
xstart_kick pb st nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pb down and nb up from the zero state

* amplifier and oscillator references, long L for output resistance
xiamp iamp_ref nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xivco ivco_ref nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units, so its own noise falls by half against the floor

* mid-rail divider, 10 uA
xdiv_top vdd vref_mid vss sky130_fd_pr__res_high_po w=0.35 l=90.5 $ 0.927 V drop
xdiv_bottom vref_mid vss vss sky130_fd_pr__res_high_po w=0.35 l=86.2 $ 0.879 V at 1.8 V

* pump current reference, a current-mode bandgap
* The op-amp holds va and vb equal, so each branch carries VT ln 8 / R1 through its pnp
* and Veb / R2 through R2, and R3 turns that into a 0.756 V level that follows neither the
* supply nor the temperature. Icp R then holds at every supply, where a tap of vdd moved it 5%.
xbg_tail bt pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of core_pd, 5 uA
* p inputs for va down to 0.6 V hot
xbg_inp bo1 va bt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbg_inn bo2 vb bt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, long L for gain
xbg_loadd bo1 bo1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbg_load bo2 bo1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbg_cc bo2 vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 $ 2 pF, the loop's dominant pole
xbg_drive bpg bo2 vss vss sky130_fd_pr__nfet_01v8 w=4.4 l=2 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ near the load's density at 6 uA, so bo2 sits near bo1
* branch mirror, 6 uA each, lvt for headroom over va at -40 C
xbg_diode bpg bpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbg_a va bpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbg_b vb bpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbg_out vref_vi bpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* branch a, one pnp
xbg_q1 vss vss va sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_r2a va vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ R2, its ratio to R1 cancels Veb's slope
* branch b, eight pnp
xbg_r1 vb qe vss sky130_fd_pr__res_high_po w=0.35 l=24.2 $ R1, 2.2 uA from VT ln 8
xbg_q8_1 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q8_2 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q8_3 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q8_4 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q8_5 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q8_6 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q8_7 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_q8_8 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_r2b vb vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ R2
xbg_r3 vref_vi vss vss sky130_fd_pr__res_high_po w=0.35 l=122.5 $ R3, 0.756 V at tt
* bandgap start-up
* With va and vb below the pnp turn-on, R2 carries nearly all of each branch and the op-amp
* sees under 1 mV until the branch reaches 60% of its current at -40 C (30% at 125 C). Its
* own offset then sets how fast the current rises, and 1 mV the wrong way held it at half.
* So we charge bo2 until va passes a replica pnp run at about 1/200 of q1's density, a level
* that follows the pnp's turn-on over temperature, where a fraction of the beta multiplier
* did not. At the operating point va sits 110 mV above the replica cold and 190 mV hot.
xbg_start_copy bsn bpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a tenth of a branch, 0.6 uA, lets go of the kick
xbg_start_sink bsn start_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the va side, above the copy until va passes the replica
xbg_start_diode start_mirror start_mirror vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbg_start_tail start_tail pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA from the core
* comparator pair, weak inversion, so 110 mV leaves the va side under a tenth of the tail
xbg_start_on start_mirror va start_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbg_start_off vss replica start_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbg_start_replica replica pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 40 nA, well under the tail
* four replica pnp at 10 nA each, against 2.2 uA in q1
xbg_start_pnp1 vss vss replica sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_start_pnp2 vss vss replica sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_start_pnp3 vss vss replica sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_start_pnp4 vss vss replica sky130_fd_pr__pnp_05v5_W0p68L0p68
xbg_start_kick bo2 bsn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once bsn is near vdd

* pump current, the 0.756 V reference over three units of the filter resistor
xvi_tail t1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 5 uA
* weak inversion so the tail keeps 0.2 V at a 0.75 V input
xvi_inp o1a vr t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xvi_inn gvi vref_vi t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* mirror load, long L for gain
xvi_loadd o1a o1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvi_load gvi o1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvi_pass vr gvi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 1 uA/um, Vsd 1.0 V
xvi_copy nc gvi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA copy at vi_pass density, saves 15 uA
* V-to-I resistor, three units of the filter resistor, 30 kOhm
xvi_ra vr vra vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xvi_rb vra vrb vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xvi_rc vrb vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2
xvi_cc gvi vr sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller compensation, 0.5 pF
xicp_diode nc nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit at 10 uA
xicp icp_ref nc vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ 2.4 units, 4% under 2.5 for the drain voltage difference of the two mirrors

* mid-rail buffer, two stages with Miller compensation
xmid_tail t2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 5 uA
* inputs at gm/ID near 20, 2.5 uA each
xmid_inp o2a vmid t2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_inn o2 vref_mid t2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, long L for gain
xmid_loadd o2a o2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_load o2 o2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_source vmid o2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ sources the filter charge, gm near 0.35 mS at 40 uA
xmid_sink vmid nb vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units, 40 uA, sets the sink slew
xmid_cc o2 cz sky130_fd_pr__cap_mim_m3_1 w=23 l=23 $ Miller compensation, 1 pF
xmid_rz cz vmid vss sky130_fd_pr__res_high_po w=0.35 l=4 $ moves the zero out of the right half plane

* estimated wire loads
cwire_icp_ref icp_ref vss 10f
cwire_iamp_ref iamp_ref vss 10f
cwire_ivco_ref ivco_ref vss 10f
cwire_vmid vmid vss 20f
.ends
