* Beta-multiplier bias, resistor-matched pump current and buffered mid-rail level
.subckt bias vdd vss icp_ref iamp_ref ivco_ref vmid

* beta multiplier core, 10 uA a branch
xcore_pd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ mirror at 1 uA/um, gm/ID 9, Vsg 0.6 for headroom at 1.71 V
xcore_pm nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches core_pd
xcore_n1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit NMOS at 1.25 uA/um for Vdsat under 0.2 V
xcore_n4 pb nb ns vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units, K = 4
xcore_r ns vss vss sky130_fd_pr__res_high_po w=0.35 l=6.8 $ sets the core current

* start-up, off once nb is up
xstart_pull st vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, well under 1 uA
xstart_sense st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ overpowers the pull-up once nb is up
xstart_kick pb st nb vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls pb down and nb up from the zero state

* amplifier and oscillator references
xiamp iamp_ref nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, long L for output resistance
xivco ivco_ref nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, long L for output resistance

* level divider, 10 uA
* The pump current's tap is a fixed share of vdd, so Icp moves 5% either way with the
* supply. The loop's margin is budgeted over that spread with the oscillator's.
xdiv_top vdd vref_mid vss sky130_fd_pr__res_high_po w=0.35 l=90.5 $ 0.927 V drop
xdiv_mid vref_mid vref_vi vss sky130_fd_pr__res_high_po w=0.35 l=11.4 $ 0.117 V drop
xdiv_bottom vref_vi vss vss sky130_fd_pr__res_high_po w=0.35 l=73.8 $ 0.756 V tap for the pump current

* pump current, 0.756 V over three units of the filter resistor
xvi_tail t1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 5 uA
xvi_inp o1a vr t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion so the tail keeps 0.2 V at a 0.75 V input
xvi_inn gvi vref_vi t1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches vi_inp
xvi_loadd o1a o1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, long L for gain
xvi_load gvi o1a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches vi_loadd
xvi_pass vr gvi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 1 uA/um, Vsd 1.0 V
xvi_copy nc gvi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA copy at vi_pass density, saves 15 uA
xvi_ra vr vra vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ filter resistor unit, 10 kOhm
xvi_rb vra vrb vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ filter resistor unit
xvi_rc vrb vss vss sky130_fd_pr__res_high_po w=1.41 l=42.2 $ filter resistor unit
xvi_cc gvi vr sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller compensation, 0.5 pF
xicp_diode nc nc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit at 10 uA
xicp icp_ref nc vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98 $ 2.4 units, 4% under 2.5 for the drain voltage difference of the two mirrors

* mid-rail buffer, two stages with Miller compensation
xmid_tail t2 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half unit, 5 uA
xmid_inp o2a vmid t2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID near 20 at 2.5 uA
xmid_inn o2 vref_mid t2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mid_inp
xmid_loadd o2a o2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load, long L for gain
xmid_load o2 o2a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches mid_loadd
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
