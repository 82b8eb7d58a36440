* Current cell bias

.subckt bias iref en vbn vbc vdda vssa

* enable buffers on vdda
Xenb_p enb en vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 40 um of pass PMOS within about 1 ns
Xenb_n enb en vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 40 um of pass PMOS within about 1 ns
Xena_p ena enb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives 20 um of pass NMOS
Xena_n ena enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 20 um of pass NMOS

* reference dump and input switch
Xdump iref enb vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks 502 uA below 0.1 V at ss
Xpass_n0 vbn ena iref vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak at ss, where vbn sits mid-rail
Xpass_n1 vbn ena iref vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak at ss, where vbn sits mid-rail
Xpass_p0 vbn enb iref vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries most of iref at ss, pin about 0.25 V above vbn
Xpass_p1 vbn enb iref vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries most of iref at ss, pin about 0.25 V above vbn
Xpass_p2 vbn enb iref vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries most of iref at ss, pin about 0.25 V above vbn
Xpass_p3 vbn enb iref vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ carries most of iref at ss, pin about 0.25 V above vbn

* power-down clamps
Xclamp_vbn vbn enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the node, leakage at ff 85 C below 1 nA
Xclamp_vbc vbc enb vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds the node
Xclamp_vbp vbp ena vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the PMOS mirror off

* diode of 32 LSB devices
Xdio_0 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device (mismatch.txt)
Xdio_1 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_2 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_3 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_4 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_5 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_6 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_7 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_8 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_9 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_10 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_11 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_12 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_13 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_14 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_15 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_16 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_17 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_18 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_19 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_20 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_21 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_22 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_23 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_24 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_25 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_26 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_27 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_28 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_29 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_30 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xdio_31 dio vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device

* diode cascode, eight unary cascodes
Xdca_0 vbn vbc dio vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode, 32 LSB on eight
Xdca_1 vbn vbc dio vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode
Xdca_2 vbn vbc dio vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode
Xdca_3 vbn vbc dio vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode
Xdca_4 vbn vbc dio vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode
Xdca_5 vbn vbc dio vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode
Xdca_6 vbn vbc dio vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode
Xdca_7 vbn vbc dio vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode

* cascode bias branch, 4 LSB into a PMOS mirror
Xcbs_0 vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xcbs_1 vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xcbs_2 vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xcbs_3 vbp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device
Xpdi_0 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 8 at 31 uA each (gmid_pfet_01v8.txt), low Vsg for ss headroom
Xpdi_1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as pdi_0
Xpmi_0 vbc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 3 mirror of pdi
Xpmi_1 vbc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 3 mirror of pdi
Xpmi_2 vbc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 3 mirror of pdi
Xpmi_3 vbc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 3 mirror of pdi
Xpmi_4 vbc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 3 mirror of pdi
Xpmi_5 vbc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 to 3 mirror of pdi

* vbc stack, cascode replica over a triode source replica
Xvca_0 vbc vbc vct vssa sky130_fd_pr__nfet_01v8_lvt w=6.8 l=0.5 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ array cascode at 3 x its current, raises vbc for the source device's Vdsat
Xvct_0 vct vbc vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ LSB device in triode, sets about 0.4 V across the source device
Xvct_1 vct vbc vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ as vct_0

* start-up sense of vbn
Xstart_vbn_load vbn_low vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ below the sense devices' final current at every corner tried, so the trip stays under final vbn
Xstart_vbn_sense_0 vbn_low vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device, tracks the diode
Xstart_vbn_sense_1 vbn_low vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2.1 l=1.8 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ array LSB device

* start-up sense of vbc
Xstart_vbc_load vbc_low vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a few uA, static once vbc is up
Xstart_vbc_sense vbc_low vbc vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ trips at 0.73 to 0.95 V, below the lowest final vbc (1.10 V)

* boost gate, low while en is high and vbn is low
Xboost_nand_n0 boost_b vbn_low boost_mid vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast release of the boost
Xboost_nand_n1 boost_mid ena vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as boost_nand_n0
Xboost_nand_p0 boost_b vbn_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xboost_nand_p1 boost_b ena vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* kick gate, high while en is high and either vbn or vbc is low
Xkick_oai_n0 kick_b ena kick_mid_n vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls kick_b through two in series
Xkick_oai_n1 kick_mid_n vbn_low vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as kick_oai_n0
Xkick_oai_n2 kick_mid_n vbc_low vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as kick_oai_n0
Xkick_oai_p0 kick_b ena vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xkick_oai_p1 kick_b vbn_low kick_mid_p vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xkick_oai_p2 kick_mid_p vbc_low vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
Xkick_inv_p kick kick_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt against leakage in power-down
Xkick_inv_n kick kick_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* start-up current paths
* The kick pulls vbp, so the PMOS mirror charges vbc, and the boost charges vbn beside iref.
* Both release before their nodes reach final, and the normal loop finishes the settling.
Xkick_vbp vbp kick vssa vssa sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ keeps vbc within 0.13 V above final at every corner tried
Xboost_vbn vbn boost_b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ hvt against leakage into the clamped vbn at ff 85 C, 1.5 to 2 x the ramp of iref alone

.ends bias
