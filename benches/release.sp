mersteer release of force with 0x7F applied
.include ../netlist/bias.spice
.include ../netlist/csarray.spice
.include ../netlist/decoder.spice
.include ../netlist/swdrv.spice
.include ../netlist/clkbuf.spice
.include ../build/sequencer/sequencer.spice
.include ../netlist/mersteer.spice

* Supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vdd}

* Reference
iref 0 iref 502u
rref iref 0 100k
cref iref 0 1p

* Phases restart with en, ph3 first
vph1 ph1_s 0 pulse(0 {vdd} 6.0861n 0.05n 0.05n 0.9611n 3.333333n)
rph1 ph1_s ph1 50
vph1b ph1b_s 0 pulse({vdd} 0 6.0861n 0.05n 0.05n 0.9611n 3.333333n)
rph1b ph1b_s ph1b 50
vph2 ph2_s 0 pulse(0 {vdd} 7.1972n 0.05n 0.05n 0.9611n 3.333333n)
rph2 ph2_s ph2 50
vph2b ph2b_s 0 pulse({vdd} 0 7.1972n 0.05n 0.05n 0.9611n 3.333333n)
rph2b ph2b_s ph2b 50
vph3 ph3_s 0 pulse(0 {vdd} 4.9750n 0.05n 0.05n 0.9611n 3.333333n)
rph3 ph3_s ph3 50
vph3b ph3b_s 0 pulse({vdd} 0 4.9750n 0.05n 0.05n 0.9611n 3.333333n)
rph3b ph3b_s ph3b 50

* Enable just after the first ph3 rise
ven en_s 0 pwl(0 0 5.050n 0 5.150n {vdd})
ren en_s en 50

* Data held at 0x7F through the wake-up
vd0 d0_s 0 {vdd}
rd0 d0_s d0 50
vd1 d1_s 0 {vdd}
rd1 d1_s d1 50
vd2 d2_s 0 {vdd}
rd2 d2_s d2 50
vd3 d3_s 0 {vdd}
rd3 d3_s d3 50
vd4 d4_s 0 {vdd}
rd4 d4_s d4 50
vd5 d5_s 0 {vdd}
rd5 d5_s d5 50
vd6 d6_s 0 {vdd}
rd6 d6_s d6 50
vd7 d7_s 0 0
rd7 d7_s d7 50

* Output loads: pad, bond wire, 50 ohm with board capacitance to vdda
cpadp outp 0 0.5p
lbondp outp outp_b 1n
rloadp outp_b vdda 50
cboardp outp_b vdda 0.5p
cpadn outn 0 0.5p
lbondn outn outn_b 1n
rloadn outn_b vdda 50
cboardn outn_b vdda 0.5p

xdut vdda vddd 0 iref en ph1 ph2 ph3 ph1b ph2b ph3b d7 d6 d5 d4 d3 d2 d1 d0 ready outp outn mersteer

* Count of unary cells steered to outp
bcells cells 0 v='(v(xdut.p1)+v(xdut.p2)+v(xdut.p3)+v(xdut.p4)+v(xdut.p5)+v(xdut.p6)+v(xdut.p7)+v(xdut.p8)+v(xdut.p9)+v(xdut.p10)+v(xdut.p11)+v(xdut.p12)+v(xdut.p13)+v(xdut.p14)+v(xdut.p15)+v(xdut.p16)+v(xdut.p17)+v(xdut.p18)+v(xdut.p19)+v(xdut.p20)+v(xdut.p21)+v(xdut.p22)+v(xdut.p23)+v(xdut.p24)+v(xdut.p25)+v(xdut.p26)+v(xdut.p27)+v(xdut.p28)+v(xdut.p29)+v(xdut.p30)+v(xdut.p31)+v(xdut.p32)+v(xdut.p33)+v(xdut.p34)+v(xdut.p35)+v(xdut.p36)+v(xdut.p37)+v(xdut.p38)+v(xdut.p39)+v(xdut.p40)+v(xdut.p41)+v(xdut.p42)+v(xdut.p43)+v(xdut.p44)+v(xdut.p45)+v(xdut.p46)+v(xdut.p47)+v(xdut.p48)+v(xdut.p49)+v(xdut.p50)+v(xdut.p51)+v(xdut.p52)+v(xdut.p53)+v(xdut.p54)+v(xdut.p55)+v(xdut.p56)+v(xdut.p57)+v(xdut.p58)+v(xdut.p59)+v(xdut.p60)+v(xdut.p61)+v(xdut.p62)+v(xdut.p63))/vdd'
rcells cells cellsf 1k
* The latch clock couples 50 ps spikes onto every gate; 0.3 ns of filtering keeps whole periods
ccells cellsf 0 0.3p

* A late release would show 63 cells for one period; 0x80 gives 32 and 0x7F 31
.save v(cellsf) v(ready)
.tran 20p 115n
.meas tran t_ready when v(ready)='vdd/2' rise=1
.meas tran cells_max max v(cellsf) from=30n to=115n
.meas tran cells_end find v(cellsf) at=114n
.end
