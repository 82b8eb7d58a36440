* clkbuf

* Each output is a NAND2 of its phase and en followed by inverters, so en low pulls every
* output low. The phase pins come from 50 ohm, so the NAND2 can be large and the k chains
* need only two stages. That keeps the clocks within about 0.1 ns of the pins, the
* same as the launch of d.
* Every output sits low through power-down, so the output PMOS are hvt. A standard PMOS at
* 0.15 um leaks 53 nA/um at ff, which made up most of the idle current.
.subckt clkbuf ph1 ph2 ph3 ph1b ph2b ph3b en k1 k2 k3 k1b k2b k3b ck vddd vssd

* k1, L1 feet, 8 x 0.84 um and wire, about 20 fF
Xk1_na k1_a ph1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage at fanout 3
Xk1_nb k1_a en vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other input
Xk1_nc k1_a ph1 k1_s vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phase on top, nearest the output, for the faster edge
Xk1_nd k1_s en vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other input
Xk1_p k1 k1_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 20 fF at fanout 3 (delay.txt inverter 0.84 to 1.68, 20 fF), hvt because it is off in power-down (leak.txt)
Xk1_n k1 k1_a vssd vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ 20 fF at fanout 3 (delay.txt inverter 0.84 to 1.68, 20 fF)
Cw_k1 k1 vssd 5f $ estimate, 50 um at 0.1 fF/um

* k2, L2 feet, 14 x 3.36 um and 2 x 0.84 um and wire, about 110 fF
Xk2_na k2_a ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ input stage at fanout 3
Xk2_nb k2_a en vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ same as the other input
Xk2_nc k2_a ph2 k2_s vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ phase on top, nearest the output, for the faster edge
Xk2_nd k2_s en vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ same as the other input
Xk2_p1 k2 k2_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 110 fF at fanout 3, as strong as k3 so k2 falls well ahead of k3b (delay.txt inverter 6.72, 100 fF), two fingers, hvt because it is off in power-down (leak.txt)
Xk2_p2 k2 k2_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ next finger
Xk2_n1 k2 k2_a vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ 110 fF at fanout 3, as strong as k3 so k2 falls well ahead of k3b (delay.txt inverter 6.72, 100 fF), two fingers
Xk2_n2 k2 k2_a vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ next finger
Cw_k2 k2 vssd 20f $ estimate, 200 um at 0.1 fF/um

* k3, L3 feet, 65 x 0.84 um and wire, about 140 fF
Xk3_na k3_a ph3 vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ input stage at fanout 3
Xk3_nb k3_a en vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ same as the other input
Xk3_nc k3_a ph3 k3_s vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ phase on top, nearest the output, for the faster edge
Xk3_nd k3_s en vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ same as the other input
Xk3_p1 k3 k3_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 140 fF at fanout 4 (delay.txt inverter 6.72, 100 to 200 fF), two fingers, hvt because it is off in power-down (leak.txt)
Xk3_p2 k3 k3_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ next finger
Xk3_n1 k3 k3_a vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ 140 fF at fanout 4 (delay.txt inverter 6.72, 100 to 200 fF), two fingers
Xk3_n2 k3 k3_a vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ next finger
Cw_k3 k3 vssd 40f $ estimate, 400 um at 0.1 fF/um

* k3b, L1 precharge, 8 x 0.84 um and wire, about 20 fF
Xk3b_na k3b_a ph3b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage at fanout 3
Xk3b_nb k3b_a en vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other input
Xk3b_nc k3b_a ph3b k3b_s vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ phase on top, nearest the output, for the faster edge
Xk3b_nd k3b_s en vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the other input
Xk3b_p k3b k3b_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ 20 fF at fanout 3 (delay.txt inverter 0.84 to 1.68, 20 fF), hvt because it is off in power-down (leak.txt)
Xk3b_n k3b k3b_a vssd vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.10 ps=3.10 $ 20 fF at fanout 3 (delay.txt inverter 0.84 to 1.68, 20 fF)
Cw_k3b k3b vssd 5f $ estimate, 50 um at 0.1 fF/um

* k1b, L2 precharge, 14 x 1.68 um and 2 x 0.84 um and wire, about 70 fF
Xk1b_na k1b_a ph1b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ input stage at fanout 3
Xk1b_nb k1b_a en vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as the other input
Xk1b_nc k1b_a ph1b k1b_s vssd sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ phase on top, nearest the output, for the faster edge
Xk1b_nd k1b_s en vssd vssd sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as the other input
Xk1b_p k1b k1b_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 70 fF at fanout 4 (delay.txt inverter 3.36, 50 to 100 fF), hvt because it is off in power-down (leak.txt)
Xk1b_n k1b k1b_a vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ 70 fF at fanout 4 (delay.txt inverter 3.36, 50 to 100 fF)
Cw_k1b k1b vssd 20f $ estimate, 200 um at 0.1 fF/um

* k2b, L3 precharge, 65 x 0.84 um and wire, about 140 fF
Xk2b_na k2b_a ph2b vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ input stage at fanout 3
Xk2b_nb k2b_a en vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ same as the other input
Xk2b_nc k2b_a ph2b k2b_s vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ phase on top, nearest the output, for the faster edge
Xk2b_nd k2b_s en vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ same as the other input
Xk2b_p1 k2b k2b_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 140 fF at fanout 4 (delay.txt inverter 6.72, 100 to 200 fF), two fingers, hvt because it is off in power-down (leak.txt)
Xk2b_p2 k2b k2b_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ next finger
Xk2b_n1 k2b k2b_a vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ 140 fF at fanout 4 (delay.txt inverter 6.72, 100 to 200 fF), two fingers
Xk2b_n2 k2b k2b_a vssd vssd sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ next finger
Cw_k2b k2b vssd 40f $ estimate, 400 um at 0.1 fF/um

* ck, latch clock of the 65 drivers, 65 x 5 fF and wire, about 365 fF
* The NAND2 runs at a higher fanout than the k3 chain's, so ck rises about 27 ps after k3 falls
* and tracks it over the corners. Its pull-down stack is wider than its pull-up, because only the
* rise of ck has to be placed: it must come at least 50 ps before k1b falls.
Xck_na ck_a ph3b vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ input stage at fanout 7.5, the delay that places ck
Xck_nb ck_a en vddd vddd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.30 ps=7.30 $ same as the other input
Xck_nc ck_a ph3b ck_s vssd sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ 1.5 x the PMOS, places the rise of ck about 27 ps after the fall of k3 and 58 ps before the fall of k1b at ss
Xck_nd ck_s en vssd vssd sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ same as the other input
Xck_p1 ck ck_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8.4 l=0.15 ad=2.4360 as=2.4360 pd=17.38 ps=17.38 $ 365 fF at fanout 4 (delay.txt inverter 6.72, 200 to 500 fF, per finger pair), four fingers, hvt because it is off in power-down (leak.txt)
Xck_p2 ck ck_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8.4 l=0.15 ad=2.4360 as=2.4360 pd=17.38 ps=17.38 $ next finger
Xck_p3 ck ck_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8.4 l=0.15 ad=2.4360 as=2.4360 pd=17.38 ps=17.38 $ next finger
Xck_p4 ck ck_a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=8.4 l=0.15 ad=2.4360 as=2.4360 pd=17.38 ps=17.38 $ next finger
Xck_n1 ck ck_a vssd vssd sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98 $ 365 fF at fanout 4, four fingers
Xck_n2 ck ck_a vssd vssd sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98 $ next finger
Xck_n3 ck ck_a vssd vssd sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98 $ next finger
Xck_n4 ck ck_a vssd vssd sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.2180 as=1.2180 pd=8.98 ps=8.98 $ next finger
Cw_ck ck vssd 40f $ estimate, 400 um along the drivers at 0.1 fF/um

.ends clkbuf
