* Clamped pump core with its replica branch, bias receivers and mode logic
.subckt cp_core vdd vss up upb dn dnb stby preset vmid icp_ref iamp_ref icp0 icp1 vctrl steer rep vbn amp_en ibias_a ibias_b

* mode logic
XIenn amp_en stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ logic drive, minimum length
XIenp amp_en stby vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ logic drive, minimum length
XIpren presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ logic drive, minimum length
XIprep presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ logic drive, minimum length
XGrunna run stby vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                            $ logic drive, minimum length
XGrunnb run preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ logic drive, minimum length
XGrunpa Grun_m stby vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                         $ logic drive, minimum length
XGrunpb run preset Grun_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                       $ logic drive, minimum length

* up switch gates
XUpnNandA upn_nand up upn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ first stage, light load on the pfd
XUpnNandB upn_stack run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ first stage, light load on the pfd
XUpnNandP upn_nand up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                       $ first stage, light load on the pfd
XUpnNandQ upn_nand run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ holds the switch off without run
XUpnInvN up_n upn_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ drives the NMOS switch and PMOS dummy, 65 fF
XUpnInvP up_n upn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58                   $ drives the NMOS switch and PMOS dummy, 65 fF
XUppInvN upp_inv upb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78                    $ sets the P edge onto the N edge
XUppInvP upp_inv upb vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98                  $ sets the P edge onto the N edge
XUppNandA up_p upp_inv upp_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ drives the PMOS switch and NMOS dummy, 80 fF
XUppNandB upp_stack run vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ drives the PMOS switch and NMOS dummy, 80 fF
XUppNandP up_p upp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58                   $ drives the PMOS switch and NMOS dummy, 80 fF
XUppNandQ up_p run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ holds the switch off without run

* up steering gates
XUpsnNandA upsn_nand upb upsn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ first stage, light load on the pfd
XUpsnNandB upsn_stack amp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ first stage, light load on the pfd
XUpsnNandP upsn_nand upb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ first stage, light load on the pfd
XUpsnNandQ upsn_nand amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ holds the switch off without amp_en
XUpsnInvN ups_n upsn_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                 $ drives the NMOS switch and PMOS dummy, 65 fF
XUpsnInvP ups_n upsn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58                $ drives the NMOS switch and PMOS dummy, 65 fF
XUpspInvN upsp_inv up vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78                   $ sets the P edge onto the N edge
XUpspInvP upsp_inv up vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98                 $ sets the P edge onto the N edge
XUpspNandA ups_p upsp_inv upsp_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ drives the PMOS switch and NMOS dummy, 80 fF
XUpspNandB upsp_stack amp_en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ drives the PMOS switch and NMOS dummy, 80 fF
XUpspNandP ups_p upsp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58                $ drives the PMOS switch and NMOS dummy, 80 fF
XUpspNandQ ups_p amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ holds the switch off without amp_en

* down switch gates
XDnnNandA dnn_nand dn dnn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ first stage, light load on the pfd
XDnnNandB dnn_stack run vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ first stage, light load on the pfd
XDnnNandP dnn_nand dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                       $ first stage, light load on the pfd
XDnnNandQ dnn_nand run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ holds the switch off without run
XDnnInvN dn_n dnn_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ drives the NMOS switch and PMOS dummy, 65 fF
XDnnInvP dn_n dnn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58                   $ drives the NMOS switch and PMOS dummy, 65 fF
XDnpInvN dnp_inv dnb vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78                    $ sets the P edge onto the N edge
XDnpInvP dnp_inv dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98                  $ sets the P edge onto the N edge
XDnpNandA dn_p dnp_inv dnp_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ drives the PMOS switch and NMOS dummy, 80 fF
XDnpNandB dnp_stack run vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58                  $ drives the PMOS switch and NMOS dummy, 80 fF
XDnpNandP dn_p dnp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58                   $ drives the PMOS switch and NMOS dummy, 80 fF
XDnpNandQ dn_p run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ holds the switch off without run

* down steering gates
XDnsnNandA dnsn_nand dnb dnsn_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ first stage, light load on the pfd
XDnsnNandB dnsn_stack amp_en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ first stage, light load on the pfd
XDnsnNandP dnsn_nand dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58                    $ first stage, light load on the pfd
XDnsnNandQ dnsn_nand amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ holds the switch off without amp_en
XDnsnInvN dns_n dnsn_nand vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                 $ drives the NMOS switch and PMOS dummy, 65 fF
XDnsnInvP dns_n dnsn_nand vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58                $ drives the NMOS switch and PMOS dummy, 65 fF
XDnspInvN dnsp_inv dn vss vss sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78                   $ sets the P edge onto the N edge
XDnspInvP dnsp_inv dn vdd vdd sky130_fd_pr__pfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98                 $ sets the P edge onto the N edge
XDnspNandA dns_p dnsp_inv dnsp_stack vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58         $ drives the PMOS switch and NMOS dummy, 80 fF
XDnspNandB dnsp_stack amp_en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58             $ drives the PMOS switch and NMOS dummy, 80 fF
XDnspNandP dns_p dnsp_inv vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58                $ drives the PMOS switch and NMOS dummy, 80 fF
XDnspNandQ dns_p amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ holds the switch off without amp_en
* code decode for the reference segments
XGcana code_a_b icp1 Gca_m vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ logic drive, minimum length
XGcanb Gca_m icp0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ logic drive, minimum length
XGcapa code_a_b icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ logic drive, minimum length
XGcapb code_a_b icp0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ logic drive, minimum length
XIcan code_a code_a_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ logic drive, minimum length
XIcap code_a code_a_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ logic drive, minimum length
XGccna code_c_b icp1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ logic drive, minimum length
XGccnb code_c_b icp0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ logic drive, minimum length
XGccpa Gcc_m icp1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                           $ logic drive, minimum length
XGccpb code_c_b icp0 Gcc_m vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ logic drive, minimum length
XIccn code_c code_c_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ logic drive, minimum length
XIccp code_c code_c_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ logic drive, minimum length

* pump reference: 25 uA into 12, 6, 4 or 3 unit fingers sets 25 to 100 uA in the 12-finger sources
XRs0 rs0 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16                         $ unit finger of the up source, same density, always on
XRw0 rs0 vss icp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ always-on twin of the segment switches
XRs1 rs1 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                              $ unit finger of the up source, same density, off at code 3
XRw1 rs1 code_a icp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                         $ segment switch, 0.2 V drop at most in the diode
XRs2 rs2 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16                         $ unit finger of the up source, same density, off at codes 2 and 3
XRw2 rs2 icp1 icp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                           $ segment switch
XRs3 rs3 icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32                        $ unit finger of the up source, same density, on at code 0 only
XRw3 rs3 code_c icp_ref vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                         $ segment switch
XRoff icp_ref amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ stby turns every up source off

* op-amp bias, 10 uA to each op-amp
XAd iamp_ref iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58                        $ diode for 10 uA, long for matching
XAa ibias_a iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58                         $ copy for op-amp A
XAb ibias_b iamp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58                         $ copy for op-amp B
XAoff iamp_ref amp_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                       $ stby turns the op-amp bias off

* main sources and switches
XUp dup icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06                    $ Vdsat 0.15 to 0.18 V at 100 uA, 120 um2 for matching
XDn ddn vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32                             $ Vdsat 0.12 to 0.2 V at 100 uA, 120 um2 for matching
XSupn dup up_n vctrl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58                           $ low-Vt PMOS closes the mid-rail gap, 1.3 kOhm at worst (ss, -40 C)
XSupp dup up_p vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58                       $ low-Vt PMOS closes the mid-rail gap, 1.3 kOhm at worst (ss, -40 C)
XTupn dup ups_n steer vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ same as the up switch
XTupp dup ups_p steer vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58                      $ same as the up switch
XSdnn ddn dn_n vctrl vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58                           $ same as the up switch
XSdnp ddn dn_p vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58                       $ same as the up switch
XTdnn ddn dns_n steer vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ same as the up switch
XTdnp ddn dns_p steer vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58                      $ same as the up switch

* half-size dummies on vctrl and steer, each gated in antiphase to its switch
XDsupn vctrl up_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58                       $ half-size dummy, takes back the charge of the up switch
XDsupp vctrl up_n vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58                    $ half-size dummy, takes back the charge of the up switch
XDsdnn vctrl dn_p vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58                       $ half-size dummy, takes back the charge of the down switch
XDsdnp vctrl dn_n vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58                    $ half-size dummy, takes back the charge of the down switch
XDtupn steer ups_p steer vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58                      $ half-size dummy, takes back the charge of the up steering switch
XDtupp steer ups_n steer vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58                   $ half-size dummy, takes back the charge of the up steering switch
XDtdnn steer dns_p steer vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58                      $ half-size dummy, takes back the charge of the down steering switch
XDtdnp steer dns_n steer vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58                   $ half-size dummy, takes back the charge of the down steering switch

* replica branch, switches held on while running
XUpr dupr icp_ref vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06                  $ copy of the up source
XDnr ddnr vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32                           $ copy of the down source
XRupn dupr amp_en rep vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ copy of the up switch
XRupp dupr stby rep vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58                        $ copy of the up switch
XRdnn rep amp_en ddnr vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ copy of the down switch
XRdnp rep stby ddnr vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58                        $ copy of the down switch
XCm vbn rep sky130_fd_pr__cap_mim_m3_1 w=39 l=39                                                                       $ 3 pF splits the poles of the replica loop

* preset
XPren vctrl preset vmid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                         $ 3 kOhm at most, vctrl settles in well under 0.5 us
XPrep vctrl presetb vmid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58                  $ 3 kOhm at most, vctrl settles in well under 0.5 us

cwire_vctrl vctrl vss 10f $ estimated wire load
cwire_steer steer vss 10f $ estimated wire load
cwire_rep rep vss 10f $ estimated wire load
cwire_vbn vbn vss 10f $ estimated wire load
cwire_amp_en amp_en vss 10f $ estimated wire load
cwire_ibias_a ibias_a vss 10f $ estimated wire load
cwire_ibias_b ibias_b vss 10f $ estimated wire load
.ends cp_core
