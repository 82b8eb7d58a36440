mersteer power-down current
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

* Reference stays connected; the macro steers it to its dump path
iref 0 iref 502u
rref iref 0 100k
cref iref 0 1p

* Enable low, phases held, data held at an arbitrary code
ven en_s 0 0
ren en_s en 50
vph1 ph1_s 0 0
rph1 ph1_s ph1 50
vph2 ph2_s 0 0
rph2 ph2_s ph2 50
vph3 ph3_s 0 0
rph3 ph3_s ph3 50
vph1b ph1b_s 0 {vdd}
rph1b ph1b_s ph1b 50
vph2b ph2b_s 0 {vdd}
rph2b ph2b_s ph2b 50
vph3b ph3b_s 0 {vdd}
rph3b ph3b_s ph3b 50
vd7 d7_s 0 {vdd}
rd7 d7_s d7 50
vd6 d6_s 0 0
rd6 d6_s d6 50
vd5 d5_s 0 {vdd}
rd5 d5_s d5 50
vd4 d4_s 0 0
rd4 d4_s d4 50
vd3 d3_s 0 0
rd3 d3_s d3 50
vd2 d2_s 0 {vdd}
rd2 d2_s d2 50
vd1 d1_s 0 0
rd1 d1_s d1 50
vd0 d0_s 0 {vdd}
rd0 d0_s d0 50

* Output loads: pad, bond wire, 50 ohm with board capacitance to vdda
cpadp outp 0 0.5p
lbondp outp outp_b 1n
rloadp outp_b vdda 50
cboardp outp_b vdda 0.5p
cpadn outn 0 0.5p
lbondn outn outn_b 1n
rloadn outn_b vdda 50
cboardn outn_b vdda 0.5p

xdut vdda vddd 0 0 iref en ph1 ph2 ph3 ph1b ph2b ph3b d7 d6 d5 d4 d3 d2 d1 d0 ready outp outn mersteer

* Idle current from a transient, after the nodes have settled
.save i(vsa) i(vsd)
.control
tran 1n 400n
meas tran ia avg i(vsa) from=300n to=400n
meas tran id avg i(vsd) from=300n to=400n
let idd = -(ia + id) * 1e6
echo idd_ua = $&idd

* CPU of this run, for the cost table
shell python3 $ROOT/mersteer/cpu.py
.endc
.end
