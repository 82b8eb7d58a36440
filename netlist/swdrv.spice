* Latched switch driver
.subckt swdrv l ck p n vddd vssd

* Data inverter
* The threshold is skewed low so that an L3 node drooping to about 1.0 V after ck still reads high.
xinvn lb l vssd vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the PMOS, skews the threshold low
xinvp lb l vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the load on l small, hvt because it is off in power-down (leak.txt)

* Precharge set and reset
xpres sb ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, the whole low phase of ck to precharge 5 fF
xprer rb ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xpres

* Evaluate on the rise of ck
* Each stack passes through the other node's lockout, so the first node to fall holds the other
* high until ck falls. This makes the stage edge-triggered although l droops soon after ck.
xdats sb lb xs vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ delay.txt ss dynamic2 0.84 um, 5 fF falls in 78 ps
xlcks xs rb foot vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xdats
xdatr rb l xr vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xdats
xlckr xr sb foot vssd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xdats
xfoot foot ck vssd vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ shared by both stacks, 1.5 x the stack width

* Set-reset latch
* sb and rb rise together when ck falls, and that edge used to reach the switch gates through the
* output stage. The latch holds q and qb while both are high, so the output stage never sees it.
xqps q sb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ sets q as soon as sb falls, hvt because it is off in power-down
xqpq q qb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak feedback, holds q while sb and rb are precharged
xqnq q qb xq vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, so sb falling overrides the held state
xqns xq sb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xqnq
xbpr qb rb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ as xqps
xbpq qb q vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xqpq
xbnq qb q xb vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xqnq
xbnr xb rb vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xqnq

* Gate drivers
xgn g q vssd vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ inverts q for the p pull-up
xgp g q vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xgn, hvt because it is off in power-down
xhn h qb vssd vssd sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 $ inverts qb for the n pull-up
xhp h qb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xhn

* Output latch with make before break
* Each gate rises at once through its wide PMOS but falls only after the other gate has risen,
* through a weak long NMOS stack, so both switches conduct through the crossing.
xpps p g vddd vddd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ switch gates and wire rise within 0.34 ns of ck at ss, hvt because it is off in power-down (leak.txt)
xppn p n vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ holds p high until n is well up
xnps p g yp vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak and long for a slow fall, make before break at ss
xnpn yp n vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnps
xpnr n h vddd vddd sky130_fd_pr__pfet_01v8_hvt w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ as xpps
xpnp n p vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ as xppn
xnnr n h yn vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnps
xnnp yn p vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as xnps
.ends swdrv
