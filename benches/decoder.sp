decoder and clock buffer testbench

.include ../netlist/clkbuf.spice
.include ../netlist/decoder.spice
.include ../netlist/swdrv.spice

* Timing
* t0 is the first rise of ph3, where d is launched. The .control block repeats t0 and per.
.param per = 3.3333n
.param t0 = 1n
.param width = {per/3 - 150p}

* Supplies
Vddd vddd 0 {vdd}
Vss vss 0 0

* Phases, 50 ohm and 50 ps edges, high for T/3 - 100 ps at half swing
Vph1 ph1_s 0 pulse(0 {vdd} {t0 + per/3} 50p 50p {width} {per})
Vph2 ph2_s 0 pulse(0 {vdd} {t0 + 2*per/3} 50p 50p {width} {per})
Vph3 ph3_s 0 pulse(0 {vdd} {t0} 50p 50p {width} {per})
Vph1b ph1b_s 0 pulse({vdd} 0 {t0 + per/3} 50p 50p {width} {per})
Vph2b ph2b_s 0 pulse({vdd} 0 {t0 + 2*per/3} 50p 50p {width} {per})
Vph3b ph3b_s 0 pulse({vdd} 0 {t0} 50p 50p {width} {per})
Rph1 ph1_s ph1 50
Rph2 ph2_s ph2 50
Rph3 ph3_s ph3 50
Rph1b ph1b_s ph1b 50
Rph2b ph2b_s ph2b 50
Rph3b ph3b_s ph3b 50

* Enable, low at the start so every node begins precharged
Ven en_s 0 pwl(0 0 0.5n 0 0.6n {vdd})
Ren en_s en 50

* Data, 50 ohm and 100 ps edges at the rise of ph3
* d7 toggles every period and d2 every 32, so d[7:2] runs through all 64 codes in bit-reversed order.
Vd7 d7_s 0 pulse(0 {vdd} {t0 + per} 100p 100p {per - 100p} {2*per})
Vd6 d6_s 0 pulse(0 {vdd} {t0 + 2*per} 100p 100p {2*per - 100p} {4*per})
Vd5 d5_s 0 pulse(0 {vdd} {t0 + 4*per} 100p 100p {4*per - 100p} {8*per})
Vd4 d4_s 0 pulse(0 {vdd} {t0 + 8*per} 100p 100p {8*per - 100p} {16*per})
Vd3 d3_s 0 pulse(0 {vdd} {t0 + 16*per} 100p 100p {16*per - 100p} {32*per})
Vd2 d2_s 0 pulse(0 {vdd} {t0 + 32*per} 100p 100p {32*per - 100p} {64*per})
Vd1 d1_s 0 pulse(0 {vdd} {t0 + per} 100p 100p {per - 100p} {3*per})
Vd0 d0_s 0 pulse(0 {vdd} {t0 + 2*per} 100p 100p {2*per - 100p} {5*per})
Rd7 d7_s d7 50
Rd6 d6_s d6 50
Rd5 d5_s d5 50
Rd4 d4_s d4 50
Rd3 d3_s d3 50
Rd2 d2_s d2 50
Rd1 d1_s d1 50
Rd0 d0_s d0 50

* Force for periods 64 to 67
Vforce force_s 0 pulse(0 {vdd} {t0 + 64*per} 100p 100p {4*per - 100p} {1000*per})
Vforceb forceb_s 0 pulse({vdd} 0 {t0 + 64*per} 100p 100p {4*per - 100p} {1000*per})
Rforce force_s force 50
Rforceb forceb_s forceb 50

* Blocks
Xclk ph1 ph2 ph3 ph1b ph2b ph3b en k1 k2 k3 k1b k2b k3b ck vddd vss clkbuf
Xdec d7 d6 d5 d4 d3 d2 d1 d0 force forceb k1 k2 k3 k1b k2b k3b
+ l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16
+ l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 l32
+ l33 l34 l35 l36 l37 l38 l39 l40 l41 l42 l43 l44 l45 l46 l47 l48
+ l49 l50 l51 l52 l53 l54 l55 l56 l57 l58 l59 l60 l61 l62 l63 lb1
+ lb0 vddd vss decoder

* Switch drivers, with the latch clock wire and the gate wires of the top level
cw_ck ck vss 90f
xdrv1 l1 ck p1 n1 vddd vss swdrv
xdrv2 l2 ck p2 n2 vddd vss swdrv
xdrv3 l3 ck p3 n3 vddd vss swdrv
xdrv4 l4 ck p4 n4 vddd vss swdrv
xdrv5 l5 ck p5 n5 vddd vss swdrv
xdrv6 l6 ck p6 n6 vddd vss swdrv
xdrv7 l7 ck p7 n7 vddd vss swdrv
xdrv8 l8 ck p8 n8 vddd vss swdrv
xdrv9 l9 ck p9 n9 vddd vss swdrv
xdrv10 l10 ck p10 n10 vddd vss swdrv
xdrv11 l11 ck p11 n11 vddd vss swdrv
xdrv12 l12 ck p12 n12 vddd vss swdrv
xdrv13 l13 ck p13 n13 vddd vss swdrv
xdrv14 l14 ck p14 n14 vddd vss swdrv
xdrv15 l15 ck p15 n15 vddd vss swdrv
xdrv16 l16 ck p16 n16 vddd vss swdrv
xdrv17 l17 ck p17 n17 vddd vss swdrv
xdrv18 l18 ck p18 n18 vddd vss swdrv
xdrv19 l19 ck p19 n19 vddd vss swdrv
xdrv20 l20 ck p20 n20 vddd vss swdrv
xdrv21 l21 ck p21 n21 vddd vss swdrv
xdrv22 l22 ck p22 n22 vddd vss swdrv
xdrv23 l23 ck p23 n23 vddd vss swdrv
xdrv24 l24 ck p24 n24 vddd vss swdrv
xdrv25 l25 ck p25 n25 vddd vss swdrv
xdrv26 l26 ck p26 n26 vddd vss swdrv
xdrv27 l27 ck p27 n27 vddd vss swdrv
xdrv28 l28 ck p28 n28 vddd vss swdrv
xdrv29 l29 ck p29 n29 vddd vss swdrv
xdrv30 l30 ck p30 n30 vddd vss swdrv
xdrv31 l31 ck p31 n31 vddd vss swdrv
xdrv32 l32 ck p32 n32 vddd vss swdrv
xdrv33 l33 ck p33 n33 vddd vss swdrv
xdrv34 l34 ck p34 n34 vddd vss swdrv
xdrv35 l35 ck p35 n35 vddd vss swdrv
xdrv36 l36 ck p36 n36 vddd vss swdrv
xdrv37 l37 ck p37 n37 vddd vss swdrv
xdrv38 l38 ck p38 n38 vddd vss swdrv
xdrv39 l39 ck p39 n39 vddd vss swdrv
xdrv40 l40 ck p40 n40 vddd vss swdrv
xdrv41 l41 ck p41 n41 vddd vss swdrv
xdrv42 l42 ck p42 n42 vddd vss swdrv
xdrv43 l43 ck p43 n43 vddd vss swdrv
xdrv44 l44 ck p44 n44 vddd vss swdrv
xdrv45 l45 ck p45 n45 vddd vss swdrv
xdrv46 l46 ck p46 n46 vddd vss swdrv
xdrv47 l47 ck p47 n47 vddd vss swdrv
xdrv48 l48 ck p48 n48 vddd vss swdrv
xdrv49 l49 ck p49 n49 vddd vss swdrv
xdrv50 l50 ck p50 n50 vddd vss swdrv
xdrv51 l51 ck p51 n51 vddd vss swdrv
xdrv52 l52 ck p52 n52 vddd vss swdrv
xdrv53 l53 ck p53 n53 vddd vss swdrv
xdrv54 l54 ck p54 n54 vddd vss swdrv
xdrv55 l55 ck p55 n55 vddd vss swdrv
xdrv56 l56 ck p56 n56 vddd vss swdrv
xdrv57 l57 ck p57 n57 vddd vss swdrv
xdrv58 l58 ck p58 n58 vddd vss swdrv
xdrv59 l59 ck p59 n59 vddd vss swdrv
xdrv60 l60 ck p60 n60 vddd vss swdrv
xdrv61 l61 ck p61 n61 vddd vss swdrv
xdrv62 l62 ck p62 n62 vddd vss swdrv
xdrv63 l63 ck p63 n63 vddd vss swdrv
xdrvb1 lb1 ck pb1 nb1 vddd vss swdrv
xdrvb0 lb0 ck pb0 nb0 vddd vss swdrv

cw_p1 p1 vss 4.5f
cw_n1 n1 vss 4.5f
cw_p2 p2 vss 4.5f
cw_n2 n2 vss 4.5f
cw_p3 p3 vss 4.5f
cw_n3 n3 vss 4.5f
cw_p4 p4 vss 4.5f
cw_n4 n4 vss 4.5f
cw_p5 p5 vss 4.5f
cw_n5 n5 vss 4.5f
cw_p6 p6 vss 4.5f
cw_n6 n6 vss 4.5f
cw_p7 p7 vss 4.5f
cw_n7 n7 vss 4.5f
cw_p8 p8 vss 4.5f
cw_n8 n8 vss 4.5f
cw_p9 p9 vss 4.5f
cw_n9 n9 vss 4.5f
cw_p10 p10 vss 4.5f
cw_n10 n10 vss 4.5f
cw_p11 p11 vss 4.5f
cw_n11 n11 vss 4.5f
cw_p12 p12 vss 4.5f
cw_n12 n12 vss 4.5f
cw_p13 p13 vss 4.5f
cw_n13 n13 vss 4.5f
cw_p14 p14 vss 4.5f
cw_n14 n14 vss 4.5f
cw_p15 p15 vss 4.5f
cw_n15 n15 vss 4.5f
cw_p16 p16 vss 4.5f
cw_n16 n16 vss 4.5f
cw_p17 p17 vss 4.5f
cw_n17 n17 vss 4.5f
cw_p18 p18 vss 4.5f
cw_n18 n18 vss 4.5f
cw_p19 p19 vss 4.5f
cw_n19 n19 vss 4.5f
cw_p20 p20 vss 4.5f
cw_n20 n20 vss 4.5f
cw_p21 p21 vss 4.5f
cw_n21 n21 vss 4.5f
cw_p22 p22 vss 4.5f
cw_n22 n22 vss 4.5f
cw_p23 p23 vss 4.5f
cw_n23 n23 vss 4.5f
cw_p24 p24 vss 4.5f
cw_n24 n24 vss 4.5f
cw_p25 p25 vss 4.5f
cw_n25 n25 vss 4.5f
cw_p26 p26 vss 4.5f
cw_n26 n26 vss 4.5f
cw_p27 p27 vss 4.5f
cw_n27 n27 vss 4.5f
cw_p28 p28 vss 4.5f
cw_n28 n28 vss 4.5f
cw_p29 p29 vss 4.5f
cw_n29 n29 vss 4.5f
cw_p30 p30 vss 4.5f
cw_n30 n30 vss 4.5f
cw_p31 p31 vss 4.5f
cw_n31 n31 vss 4.5f
cw_p32 p32 vss 4.5f
cw_n32 n32 vss 4.5f
cw_p33 p33 vss 4.5f
cw_n33 n33 vss 4.5f
cw_p34 p34 vss 4.5f
cw_n34 n34 vss 4.5f
cw_p35 p35 vss 4.5f
cw_n35 n35 vss 4.5f
cw_p36 p36 vss 4.5f
cw_n36 n36 vss 4.5f
cw_p37 p37 vss 4.5f
cw_n37 n37 vss 4.5f
cw_p38 p38 vss 4.5f
cw_n38 n38 vss 4.5f
cw_p39 p39 vss 4.5f
cw_n39 n39 vss 4.5f
cw_p40 p40 vss 4.5f
cw_n40 n40 vss 4.5f
cw_p41 p41 vss 4.5f
cw_n41 n41 vss 4.5f
cw_p42 p42 vss 4.5f
cw_n42 n42 vss 4.5f
cw_p43 p43 vss 4.5f
cw_n43 n43 vss 4.5f
cw_p44 p44 vss 4.5f
cw_n44 n44 vss 4.5f
cw_p45 p45 vss 4.5f
cw_n45 n45 vss 4.5f
cw_p46 p46 vss 4.5f
cw_n46 n46 vss 4.5f
cw_p47 p47 vss 4.5f
cw_n47 n47 vss 4.5f
cw_p48 p48 vss 4.5f
cw_n48 n48 vss 4.5f
cw_p49 p49 vss 4.5f
cw_n49 n49 vss 4.5f
cw_p50 p50 vss 4.5f
cw_n50 n50 vss 4.5f
cw_p51 p51 vss 4.5f
cw_n51 n51 vss 4.5f
cw_p52 p52 vss 4.5f
cw_n52 n52 vss 4.5f
cw_p53 p53 vss 4.5f
cw_n53 n53 vss 4.5f
cw_p54 p54 vss 4.5f
cw_n54 n54 vss 4.5f
cw_p55 p55 vss 4.5f
cw_n55 n55 vss 4.5f
cw_p56 p56 vss 4.5f
cw_n56 n56 vss 4.5f
cw_p57 p57 vss 4.5f
cw_n57 n57 vss 4.5f
cw_p58 p58 vss 4.5f
cw_n58 n58 vss 4.5f
cw_p59 p59 vss 4.5f
cw_n59 n59 vss 4.5f
cw_p60 p60 vss 4.5f
cw_n60 n60 vss 4.5f
cw_p61 p61 vss 4.5f
cw_n61 n61 vss 4.5f
cw_p62 p62 vss 4.5f
cw_n62 n62 vss 4.5f
cw_p63 p63 vss 4.5f
cw_n63 n63 vss 4.5f
cw_pb1 pb1 vss 4.5f
cw_nb1 nb1 vss 4.5f
cw_pb0 pb0 vss 4.5f
cw_nb0 nb0 vss 4.5f

* Saved nodes
.save v(vddd) v(ph3) v(ck) v(k1) v(k2) v(k3) v(k1b) v(k2b) v(k3b) v(force)
.save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.save v(xdec.d7n) v(xdec.d6n) v(xdec.d5n) v(xdec.d4n) v(xdec.d3n) v(xdec.d2n) v(xdec.d1n) v(xdec.d0n)
.save v(xdec.r1n) v(xdec.r2n) v(xdec.r3n) v(xdec.r4n) v(xdec.r5n) v(xdec.r6n) v(xdec.r7n)
.save v(xdec.c1n) v(xdec.c2n) v(xdec.c3n) v(xdec.c4n) v(xdec.c5n) v(xdec.c6n) v(xdec.c7n)
.save v(xdec.e1n) v(xdec.e0n)
.save v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(l8) v(l9) v(l10) v(l11) v(l12) v(l13) v(l14) v(l15) v(l16)
.save v(l17) v(l18) v(l19) v(l20) v(l21) v(l22) v(l23) v(l24) v(l25) v(l26) v(l27) v(l28) v(l29) v(l30) v(l31) v(l32)
.save v(l33) v(l34) v(l35) v(l36) v(l37) v(l38) v(l39) v(l40) v(l41) v(l42) v(l43) v(l44) v(l45) v(l46) v(l47) v(l48)
.save v(l49) v(l50) v(l51) v(l52) v(l53) v(l54) v(l55) v(l56) v(l57) v(l58) v(l59) v(l60) v(l61) v(l62) v(l63) v(lb1) v(lb0)

.control
set noaskquit
let t0 = 1n
let per = 3.3333n
let periods = 68
let tstop = t0 + (periods + 1)*per
tran 10p $&tstop
linearize
let step = time[1] - time[0]
let supply = v(vddd)[0]
let half = supply/2

* Take clock edges in period 2, later periods repeat them
let tref = t0 + 2*per
let tstart = tref - 0.2n
meas tran ph3_fall when v(ph3)=$&half fall=1 td=$&tstart > /dev/null
meas tran k3_rise when v(k3)=$&half rise=1 td=$&tstart > /dev/null
meas tran k3_fall when v(k3)=$&half fall=1 td=$&tstart > /dev/null
meas tran k3b_fall when v(k3b)=$&half fall=1 td=$&tstart > /dev/null
meas tran k3b_rise when v(k3b)=$&half rise=1 td=$&tstart > /dev/null
meas tran ck_rise when v(ck)=$&half rise=1 td=$&tstart > /dev/null
let tstart = tref + per/3 - 0.2n
meas tran k1_rise when v(k1)=$&half rise=1 td=$&tstart > /dev/null
meas tran k1_fall when v(k1)=$&half fall=1 td=$&tstart > /dev/null
meas tran k1b_fall when v(k1b)=$&half fall=1 td=$&tstart > /dev/null
meas tran k1b_rise when v(k1b)=$&half rise=1 td=$&tstart > /dev/null
let tstart = tref + 2*per/3 - 0.2n
meas tran k2_rise when v(k2)=$&half rise=1 td=$&tstart > /dev/null
meas tran k2_fall when v(k2)=$&half fall=1 td=$&tstart > /dev/null
meas tran k2b_fall when v(k2b)=$&half fall=1 td=$&tstart > /dev/null
meas tran k2b_rise when v(k2b)=$&half rise=1 td=$&tstart > /dev/null

* Report clock placement
let ck_after_ph3_ps = (ck_rise - ph3_fall)*1e12
let ck_after_k3_ps = (ck_rise - k3_fall)*1e12
let gap_k3_k1b_ps = (k1b_fall - k3_fall)*1e12
let gap_k1_k2b_ps = (k2b_fall - k1_fall)*1e12
let gap_k2_k3b_ps = (k3b_fall + per - k2_fall)*1e12
echo "ck_after_ph3_ps = $&ck_after_ph3_ps"
echo "ck_after_k3_ps = $&ck_after_k3_ps"
echo "gap_k3_k1b_ps = $&gap_k3_k1b_ps"
echo "gap_k1_k2b_ps = $&gap_k1_k2b_ps"
echo "gap_k2_k3b_ps = $&gap_k2_k3b_ps"

* Check every L3 output at ck against the code launched one period before
let errors = 0
let n = 0
while n < periods
  let tmid = t0 + n*per + per/2
  let im = floor(tmid/step + 0.5)
  let ir = floor((ck_rise + (n - 1)*per)/step + 0.5)
  let code = 32*(v(d7)[im] gt half) + 16*(v(d6)[im] gt half) + 8*(v(d5)[im] gt half)
  let code = code + 4*(v(d4)[im] gt half) + 2*(v(d3)[im] gt half) + (v(d2)[im] gt half)
  let bit1 = v(d1)[im] gt half
  let bit0 = v(d0)[im] gt half
  if v(force)[im] gt half
    let code = 32
    let bit1 = 0
    let bit0 = 0
  end
  let k = 1
  while k < 64
    let on = v(l$&k)[ir] lt half
    let expect = code ge k
    if on ne expect
      let errors = errors + 1
    end
    let k = k + 1
  end
  let on = v(lb1)[ir] lt half
  if on ne bit1
    let errors = errors + 1
  end
  let on = v(lb0)[ir] lt half
  if on ne bit0
    let errors = errors + 1
  end
  let n = n + 1
end
echo "errors = $&errors"

* Time the slowest evaluate and precharge of each level from its clock edges
let eval1 = 0
let eval2 = 0
let eval3 = 0
let precharge1 = 0
let precharge2 = 0
let precharge3 = 0
let count = 0
foreach node xdec.d7n xdec.d6n xdec.d5n xdec.d4n xdec.d3n xdec.d2n xdec.d1n xdec.d0n xdec.r1n xdec.r2n xdec.r3n xdec.r4n xdec.r5n xdec.r6n xdec.r7n xdec.c1n xdec.c2n xdec.c3n xdec.c4n xdec.c5n xdec.c6n xdec.c7n xdec.e1n xdec.e0n l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 l16 l17 l18 l19 l20 l21 l22 l23 l24 l25 l26 l27 l28 l29 l30 l31 l32 l33 l34 l35 l36 l37 l38 l39 l40 l41 l42 l43 l44 l45 l46 l47 l48 l49 l50 l51 l52 l53 l54 l55 l56 l57 l58 l59 l60 l61 l62 l63 lb1 lb0
  let count = count + 1
  if count le 8
    let rise = k1_rise
    let fall = k1_fall
    let open = k3b_fall
    let close = k3b_rise
  else
    if count le 24
      let rise = k2_rise
      let fall = k2_fall
      let open = k1b_fall
      let close = k1b_rise
    else
      let rise = k3_rise
      let fall = k3_fall
      let open = k2b_fall
      let close = k2b_rise
    end
  end
  let high = integ(v($node) gt half)
  let low = integ(v($node) lt half)
  let worst_eval = 0
  let worst_precharge = 0
  let p = 2
  while p < periods
    let shift = (p - 2)*per
    let ia = floor((rise + shift)/step + 0.5)
    let ib = floor((fall + shift)/step + 0.5)
    if (v($node)[ib] lt half) and (v($node)[ia] gt half)
      let delay = high[ib] - high[ia]
      if delay gt worst_eval
        let worst_eval = delay
      end
    end
    let ia = floor((open + shift)/step + 0.5)
    let ib = floor((close + shift)/step + 0.5)
    if v($node)[ia] lt half
      let delay = low[ib] - low[ia]
      if delay gt worst_precharge
        let worst_precharge = delay
      end
    end
    let p = p + 1
  end
  if count le 8
    let eval1 = eval1 + (worst_eval gt eval1)*(worst_eval - eval1)
    let precharge1 = precharge1 + (worst_precharge gt precharge1)*(worst_precharge - precharge1)
  else
    if count le 24
      let eval2 = eval2 + (worst_eval gt eval2)*(worst_eval - eval2)
      let precharge2 = precharge2 + (worst_precharge gt precharge2)*(worst_precharge - precharge2)
    else
      let eval3 = eval3 + (worst_eval gt eval3)*(worst_eval - eval3)
      let precharge3 = precharge3 + (worst_precharge gt precharge3)*(worst_precharge - precharge3)
    end
  end
end
let eval_l1_ps = eval1*1e12
let eval_l2_ps = eval2*1e12
let eval_l3_ps = eval3*1e12
let precharge_l1_ps = precharge1*1e12
let precharge_l2_ps = precharge2*1e12
let precharge_l3_ps = precharge3*1e12
echo "eval_l1_ps = $&eval_l1_ps"
echo "eval_l2_ps = $&eval_l2_ps"
echo "eval_l3_ps = $&eval_l3_ps"
echo "precharge_l1_ps = $&precharge_l1_ps"
echo "precharge_l2_ps = $&precharge_l2_ps"
echo "precharge_l3_ps = $&precharge_l3_ps"

* Mark each level from its foot falling until it is read
let phase = time - t0 - per*floor((time - t0)/per)
let settled = (time gt t0 + per) and (time lt tstop - 0.2n)
let window1 = settled and (v(k1) lt half) and (((phase gt 1.6n) and (phase lt 2.7n)) or (v(k2) gt half))
let window2 = settled and (v(k2) lt half) and ((phase gt 2.7n) or (phase lt 0.4n) or (v(k3) gt half))
let window3 = settled and (v(k3) lt half) and (v(ck) lt half) and (phase gt 0.5n) and (phase lt 2n)

* Find the worst droop of a held-high node in its window
let droop = 0
foreach node d7n d6n d5n d4n d3n d2n d1n d0n
  let drop = vecmax(window1*(v(xdec.$node) gt half)*(supply - v(xdec.$node)))
  if drop gt droop
    let droop = drop
  end
end
foreach node r1n r2n r3n r4n r5n r6n r7n c1n c2n c3n c4n c5n c6n c7n e1n e0n
  let drop = vecmax(window2*(v(xdec.$node) gt half)*(supply - v(xdec.$node)))
  if drop gt droop
    let droop = drop
  end
end
let k = 1
while k < 64
  let drop = vecmax(window3*(v(l$&k) gt half)*(supply - v(l$&k)))
  if drop gt droop
    let droop = drop
  end
  let k = k + 1
end
foreach node lb1 lb0
  let drop = vecmax(window3*(v($node) gt half)*(supply - v($node)))
  if drop gt droop
    let droop = drop
  end
end
let droop_pct = 100*droop/supply
echo "droop_pct = $&droop_pct"
.endc

.end
