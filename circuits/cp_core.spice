* Clamped pump core with its replica branch, bias receivers and mode logic
.subckt cp_core vdd vss up upb dn dnb stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl steer rep vbn amp_en ibias_a ibias_b

* mode logic, minimum-length gates
XIenn amp_en stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIenp amp_en stby vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIpren presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIprep presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGrunna run stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGrunnb run preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGrunpa Grun_m stby vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGrunpb run preset Grun_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Each switch gate has two stages, a NAND with the enable and an inverter, in opposite order
* on its N and P sides so that both edges arrive together (within 12 ps at every corner).
* The inverter on the N side drives the NMOS switch and the PMOS dummy, the NAND on the P side
* the PMOS switch and the NMOS dummy. The drives were sized for switches three times wider and
* are kept, since their edges only get sharper. The first stages are small to keep the load on
* the pfd light.
* up switch gates
XUpnNandA upn_nand up upn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUpnNandB upn_stack run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUpnNandP upn_nand up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XUpnNandQ upn_nand run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds the switch off without run
XUpnInvN up_n upn_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XUpnInvP up_n upn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUppInvN upp_inv upb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XUppInvP upp_inv upb vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
XUppNandA up_p upp_inv upp_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUppNandB upp_stack run vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUppNandP up_p upp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XUppNandQ up_p run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds the switch off without run

* up steering gates
XUpsnNandA upsn_nand upb upsn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUpsnNandB upsn_stack amp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XUpsnNandP upsn_nand upb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XUpsnNandQ upsn_nand amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds the switch off without amp_en
XUpsnInvN ups_n upsn_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XUpsnInvP ups_n upsn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUpspInvN upsp_inv up vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XUpspInvP upsp_inv up vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
XUpspNandA ups_p upsp_inv upsp_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUpspNandB upsp_stack amp_en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XUpspNandP ups_p upsp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XUpspNandQ ups_p amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds the switch off without amp_en

* down switch gates
XDnnNandA dnn_nand dn dnn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDnnNandB dnn_stack run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDnnNandP dnn_nand dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDnnNandQ dnn_nand run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds the switch off without run
XDnnInvN dn_n dnn_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDnnInvP dn_n dnn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDnpInvN dnp_inv dnb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XDnpInvP dnp_inv dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
XDnpNandA dn_p dnp_inv dnp_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDnpNandB dnp_stack run vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDnpNandP dn_p dnp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDnpNandQ dn_p run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds the switch off without run

* down steering gates
XDnsnNandA dnsn_nand dnb dnsn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDnsnNandB dnsn_stack amp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDnsnNandP dnsn_nand dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDnsnNandQ dnsn_nand amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds the switch off without amp_en
XDnsnInvN dns_n dnsn_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDnsnInvP dns_n dnsn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDnspInvN dnsp_inv dn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
XDnspInvP dnsp_inv dn vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
XDnspNandA dns_p dnsp_inv dnsp_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDnspNandB dnsp_stack amp_en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XDnspNandP dns_p dnsp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
XDnspNandQ dns_p amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ weak, holds the switch off without amp_en

* code decode for the reference segments, minimum-length gates
XGcana code_a_b icp1 Gca_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGcanb Gca_m icp0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGcapa code_a_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGcapb code_a_b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIcan code_a code_a_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIcap code_a code_a_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGccna code_c_b icp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGccnb code_c_b icp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGccpa Gcc_m icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGccpb code_c_b icp0 Gcc_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIccn code_c code_c_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIccp code_c code_c_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump reference, 25 uA into 12, 6, 4 or 3 unit fingers sets 25 to 100 uA in the 12-finger sources
* unit fingers as in the up source, each group with its segment switch
XRs0 rs0 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16   $ 3 fingers, always on
XRw0 rs0 vss icp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ always on, gives the other groups' switch drop
XRs1 rs1 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58   $ 1 finger, off at code 3
XRw1 rs1 code_a icp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRs2 rs2 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16   $ 2 fingers, off at codes 2 and 3
XRw2 rs2 icp1 icp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRs3 rs3 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32   $ 6 fingers, on at code 0 only
XRw3 rs3 code_c icp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* op-amp bias, 10 uA to each op-amp, long for matching
XAd iamp_ref iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Both run through standby, so op-amp A's first stage holds steer and wakes from its running state.
XAa ibias_a iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAb ibias_b iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* main sources, Vdsat under 0.2 V at 100 uA and 120 um2 each for matching
XUp dup up_gate vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XDn ddn down_gate vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* The replica and op-amp B run through standby, so vbn and icp_ref stay at their running levels.
* The main sources' gates leave them in standby and park at the rails, because a running main
* source would pull its drain to a rail and put vctrl across its off switch.
* gate switches, about 1 kOhm at ss_hot, so each gate's 1 pF follows within a few ns
XGupn icp_ref amp_en up_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGupp icp_ref stby up_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGdnn vbn amp_en down_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGdnp vbn stby down_gate vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPup up_gate amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ parks the main up source off in standby
XPdn down_gate stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ parks the main down source off in standby

* The main drains rest on rep in standby, which the replica loop holds at vref, so no off switch
* has a voltage across it to vctrl. Without them, steer's standby level reached the drains through
* the off steering switches when hot (doc/failures/pump-standby-drain-leak.md).
* drain switches, minimum size, as they carry only leakage
XKupn dup stby rep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKupp dup amp_en rep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKdnn ddn stby rep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKdnp ddn amp_en rep vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* switches and steering switches, each NMOS at minimum length beside a low-Vt PMOS
* that closes the mid-rail gap. Their channel charge sets a net charge a period that does not
* scale with Icp (3.3 fC at 1.3 V at ff and -40 C with 20 um PMOS halves, 112 ps at code 0),
* so they are as narrow as the sources' headroom allows: 165 mV across a switch at worst at
* code 1 (ss and -40 C), and Icp at code 3 within 0.4% of the wide switches'
* (doc/failures/pump-switch-charge.md).
XSupn dup up_n vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSupp dup up_p vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTupn dup ups_n steer vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTupp dup ups_p steer vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSdnn ddn dn_n vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XSdnp ddn dn_p vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTdnn ddn dns_n steer vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XTdnp ddn dns_p steer vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Half-size dummies on vctrl and steer, each gated in antiphase to its switch. No dummy width
* serves both ends of the range at every corner (doc/failures/pump-range-top-cold.md).
XDsupn vctrl up_p vctrl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDsupp vctrl up_n vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDsdnn vctrl dn_p vctrl vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDsdnp vctrl dn_n vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDtupn steer ups_p steer vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDtupp steer ups_n steer vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDtdnn steer dns_p steer vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XDtdnp steer dns_n steer vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* We hold steer with 1 pF to vss. The steering switches turn off together at the start of each
* pulse and back on at its end, so their charge lands on steer with one sign, and without the
* capacitor it reaches vctrl through the switch overlap.
XCs steer vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* replica branch, copies of the sources and switches, the switches always on
XUpr dupr icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
XDnr ddnr vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XRupn dupr vdd rep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRupp dupr vss rep vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XRdnn rep vdd ddnr vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRdnp rep vss ddnr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCm vbn rep sky130_fd_pr__cap_mim_m3_1 w=39 l=39   $ 3 pF splits the poles of the replica loop

* preset switch, 3 kOhm at most so vctrl settles in well under 0.5 us
XPren vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPrep vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cwire_vctrl vctrl vss 10f
cwire_steer steer vss 10f
cwire_rep rep vss 10f
cwire_vbn vbn vss 10f
cwire_up_gate up_gate vss 10f
cwire_down_gate down_gate vss 10f
cwire_amp_en amp_en vss 10f
cwire_ibias_a ibias_a vss 10f
cwire_ibias_b ibias_b vss 10f
.ends cp_core
