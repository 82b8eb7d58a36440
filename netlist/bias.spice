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

.ends bias
