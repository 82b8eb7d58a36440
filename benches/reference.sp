* CPU reference: ring oscillator of kit inverters
* Kept only for timing: it includes no netlist of the macro, so no design change moves it
.include kit.spice

.subckt stage in out vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpl fan out vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnl fan out 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

vdd vdd 0 1.8
x1 a1 a2 vdd stage
x2 a2 a3 vdd stage
x3 a3 a4 vdd stage
x4 a4 a5 vdd stage
x5 a5 a6 vdd stage
x6 a6 a7 vdd stage
x7 a7 a8 vdd stage
x8 a8 a9 vdd stage
x9 a9 a10 vdd stage
x10 a10 a11 vdd stage
x11 a11 a12 vdd stage
x12 a12 a13 vdd stage
x13 a13 a14 vdd stage
x14 a14 a15 vdd stage
x15 a15 a16 vdd stage
x16 a16 a17 vdd stage
x17 a17 a18 vdd stage
x18 a18 a19 vdd stage
x19 a19 a20 vdd stage
x20 a20 a21 vdd stage
x21 a21 a1 vdd stage
.ic v(a1)=0

.control
tran 2p 20n uic
meas tran period trig v(a1) val=0.9 rise=3 targ v(a1) val=0.9 rise=4
rusage all
.endc
.end
