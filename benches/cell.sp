mersteer current cell and switch driver at full-scale steps
.include ../netlist/bias.spice
.include ../netlist/csarray.spice
.include ../netlist/swdrv.spice

.param t=3.3333n

* Supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vdd}

* Reference and enable
iref 0 iref 502u
rref iref 0 100k
cref iref 0 1p
ven en_s 0 {vdd}
ren en_s en 50

* Latch clock
* The clock buffer is a block of its own, so this bench drives ck straight from a source.
vck ck_s 0 pulse(0 {vdd} 1n 50p 50p {t/2-50p} {t})
rck ck_s ck 50
cw_ck ck 0 90f

* Data
* One source feeds every l and changes while ck is low, so all cells switch together on each ck.
vl l_s 0 pulse({vdd} 0 {1n+t/2} 100p 100p {t-100p} {2*t})
rl l_s l 50

* Drivers
xdrv1 l ck p1 n1 vddd 0 swdrv
xdrv2 l ck p2 n2 vddd 0 swdrv
xdrv3 l ck p3 n3 vddd 0 swdrv
xdrv4 l ck p4 n4 vddd 0 swdrv
xdrv5 l ck p5 n5 vddd 0 swdrv
xdrv6 l ck p6 n6 vddd 0 swdrv
xdrv7 l ck p7 n7 vddd 0 swdrv
xdrv8 l ck p8 n8 vddd 0 swdrv
xdrv9 l ck p9 n9 vddd 0 swdrv
xdrv10 l ck p10 n10 vddd 0 swdrv
xdrv11 l ck p11 n11 vddd 0 swdrv
xdrv12 l ck p12 n12 vddd 0 swdrv
xdrv13 l ck p13 n13 vddd 0 swdrv
xdrv14 l ck p14 n14 vddd 0 swdrv
xdrv15 l ck p15 n15 vddd 0 swdrv
xdrv16 l ck p16 n16 vddd 0 swdrv
xdrv17 l ck p17 n17 vddd 0 swdrv
xdrv18 l ck p18 n18 vddd 0 swdrv
xdrv19 l ck p19 n19 vddd 0 swdrv
xdrv20 l ck p20 n20 vddd 0 swdrv
xdrv21 l ck p21 n21 vddd 0 swdrv
xdrv22 l ck p22 n22 vddd 0 swdrv
xdrv23 l ck p23 n23 vddd 0 swdrv
xdrv24 l ck p24 n24 vddd 0 swdrv
xdrv25 l ck p25 n25 vddd 0 swdrv
xdrv26 l ck p26 n26 vddd 0 swdrv
xdrv27 l ck p27 n27 vddd 0 swdrv
xdrv28 l ck p28 n28 vddd 0 swdrv
xdrv29 l ck p29 n29 vddd 0 swdrv
xdrv30 l ck p30 n30 vddd 0 swdrv
xdrv31 l ck p31 n31 vddd 0 swdrv
xdrv32 l ck p32 n32 vddd 0 swdrv
xdrv33 l ck p33 n33 vddd 0 swdrv
xdrv34 l ck p34 n34 vddd 0 swdrv
xdrv35 l ck p35 n35 vddd 0 swdrv
xdrv36 l ck p36 n36 vddd 0 swdrv
xdrv37 l ck p37 n37 vddd 0 swdrv
xdrv38 l ck p38 n38 vddd 0 swdrv
xdrv39 l ck p39 n39 vddd 0 swdrv
xdrv40 l ck p40 n40 vddd 0 swdrv
xdrv41 l ck p41 n41 vddd 0 swdrv
xdrv42 l ck p42 n42 vddd 0 swdrv
xdrv43 l ck p43 n43 vddd 0 swdrv
xdrv44 l ck p44 n44 vddd 0 swdrv
xdrv45 l ck p45 n45 vddd 0 swdrv
xdrv46 l ck p46 n46 vddd 0 swdrv
xdrv47 l ck p47 n47 vddd 0 swdrv
xdrv48 l ck p48 n48 vddd 0 swdrv
xdrv49 l ck p49 n49 vddd 0 swdrv
xdrv50 l ck p50 n50 vddd 0 swdrv
xdrv51 l ck p51 n51 vddd 0 swdrv
xdrv52 l ck p52 n52 vddd 0 swdrv
xdrv53 l ck p53 n53 vddd 0 swdrv
xdrv54 l ck p54 n54 vddd 0 swdrv
xdrv55 l ck p55 n55 vddd 0 swdrv
xdrv56 l ck p56 n56 vddd 0 swdrv
xdrv57 l ck p57 n57 vddd 0 swdrv
xdrv58 l ck p58 n58 vddd 0 swdrv
xdrv59 l ck p59 n59 vddd 0 swdrv
xdrv60 l ck p60 n60 vddd 0 swdrv
xdrv61 l ck p61 n61 vddd 0 swdrv
xdrv62 l ck p62 n62 vddd 0 swdrv
xdrv63 l ck p63 n63 vddd 0 swdrv
xdrvb1 l ck pb1 nb1 vddd 0 swdrv
xdrvb0 l ck pb0 nb0 vddd 0 swdrv

* Driver to switch wiring
cw_p1 p1 0 4.5f
cw_n1 n1 0 4.5f
cw_p2 p2 0 4.5f
cw_n2 n2 0 4.5f
cw_p3 p3 0 4.5f
cw_n3 n3 0 4.5f
cw_p4 p4 0 4.5f
cw_n4 n4 0 4.5f
cw_p5 p5 0 4.5f
cw_n5 n5 0 4.5f
cw_p6 p6 0 4.5f
cw_n6 n6 0 4.5f
cw_p7 p7 0 4.5f
cw_n7 n7 0 4.5f
cw_p8 p8 0 4.5f
cw_n8 n8 0 4.5f
cw_p9 p9 0 4.5f
cw_n9 n9 0 4.5f
cw_p10 p10 0 4.5f
cw_n10 n10 0 4.5f
cw_p11 p11 0 4.5f
cw_n11 n11 0 4.5f
cw_p12 p12 0 4.5f
cw_n12 n12 0 4.5f
cw_p13 p13 0 4.5f
cw_n13 n13 0 4.5f
cw_p14 p14 0 4.5f
cw_n14 n14 0 4.5f
cw_p15 p15 0 4.5f
cw_n15 n15 0 4.5f
cw_p16 p16 0 4.5f
cw_n16 n16 0 4.5f
cw_p17 p17 0 4.5f
cw_n17 n17 0 4.5f
cw_p18 p18 0 4.5f
cw_n18 n18 0 4.5f
cw_p19 p19 0 4.5f
cw_n19 n19 0 4.5f
cw_p20 p20 0 4.5f
cw_n20 n20 0 4.5f
cw_p21 p21 0 4.5f
cw_n21 n21 0 4.5f
cw_p22 p22 0 4.5f
cw_n22 n22 0 4.5f
cw_p23 p23 0 4.5f
cw_n23 n23 0 4.5f
cw_p24 p24 0 4.5f
cw_n24 n24 0 4.5f
cw_p25 p25 0 4.5f
cw_n25 n25 0 4.5f
cw_p26 p26 0 4.5f
cw_n26 n26 0 4.5f
cw_p27 p27 0 4.5f
cw_n27 n27 0 4.5f
cw_p28 p28 0 4.5f
cw_n28 n28 0 4.5f
cw_p29 p29 0 4.5f
cw_n29 n29 0 4.5f
cw_p30 p30 0 4.5f
cw_n30 n30 0 4.5f
cw_p31 p31 0 4.5f
cw_n31 n31 0 4.5f
cw_p32 p32 0 4.5f
cw_n32 n32 0 4.5f
cw_p33 p33 0 4.5f
cw_n33 n33 0 4.5f
cw_p34 p34 0 4.5f
cw_n34 n34 0 4.5f
cw_p35 p35 0 4.5f
cw_n35 n35 0 4.5f
cw_p36 p36 0 4.5f
cw_n36 n36 0 4.5f
cw_p37 p37 0 4.5f
cw_n37 n37 0 4.5f
cw_p38 p38 0 4.5f
cw_n38 n38 0 4.5f
cw_p39 p39 0 4.5f
cw_n39 n39 0 4.5f
cw_p40 p40 0 4.5f
cw_n40 n40 0 4.5f
cw_p41 p41 0 4.5f
cw_n41 n41 0 4.5f
cw_p42 p42 0 4.5f
cw_n42 n42 0 4.5f
cw_p43 p43 0 4.5f
cw_n43 n43 0 4.5f
cw_p44 p44 0 4.5f
cw_n44 n44 0 4.5f
cw_p45 p45 0 4.5f
cw_n45 n45 0 4.5f
cw_p46 p46 0 4.5f
cw_n46 n46 0 4.5f
cw_p47 p47 0 4.5f
cw_n47 n47 0 4.5f
cw_p48 p48 0 4.5f
cw_n48 n48 0 4.5f
cw_p49 p49 0 4.5f
cw_n49 n49 0 4.5f
cw_p50 p50 0 4.5f
cw_n50 n50 0 4.5f
cw_p51 p51 0 4.5f
cw_n51 n51 0 4.5f
cw_p52 p52 0 4.5f
cw_n52 n52 0 4.5f
cw_p53 p53 0 4.5f
cw_n53 n53 0 4.5f
cw_p54 p54 0 4.5f
cw_n54 n54 0 4.5f
cw_p55 p55 0 4.5f
cw_n55 n55 0 4.5f
cw_p56 p56 0 4.5f
cw_n56 n56 0 4.5f
cw_p57 p57 0 4.5f
cw_n57 n57 0 4.5f
cw_p58 p58 0 4.5f
cw_n58 n58 0 4.5f
cw_p59 p59 0 4.5f
cw_n59 n59 0 4.5f
cw_p60 p60 0 4.5f
cw_n60 n60 0 4.5f
cw_p61 p61 0 4.5f
cw_n61 n61 0 4.5f
cw_p62 p62 0 4.5f
cw_n62 n62 0 4.5f
cw_p63 p63 0 4.5f
cw_n63 n63 0 4.5f
cw_pb1 pb1 0 4.5f
cw_nb1 nb1 0 4.5f
cw_pb0 pb0 0 4.5f
cw_nb0 nb0 0 4.5f

* Array and bias
xbias iref en vbn vbc vdda 0 bias
xcs vbn vbc p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 p17 n17 p18 n18 p19 n19 p20 n20 p21 n21 p22 n22 p23 n23 p24 n24 p25 n25 p26 n26 p27 n27 p28 n28 p29 n29 p30 n30 p31 n31 p32 n32 p33 n33 p34 n34 p35 n35 p36 n36 p37 n37 p38 n38 p39 n39 p40 n40 p41 n41 p42 n42 p43 n43 p44 n44 p45 n45 p46 n46 p47 n47 p48 n48 p49 n49 p50 n50 p51 n51 p52 n52 p53 n53 p54 n54 p55 n55 p56 n56 p57 n57 p58 n58 p59 n59 p60 n60 p61 n61 p62 n62 p63 n63 pb1 nb1 pb0 nb0 outp outn vdda 0 csarray

* Output loads
cpadp outp 0 0.5p
lbondp outp outp_b 1n
rloadp outp_b vdda 50
cboardp outp_b vdda 0.5p
cpadn outn 0 0.5p
lbondn outn outn_b 1n
rloadn outn_b vdda 50
cboardn outn_b vdda 0.5p

.save v(ck) v(l) v(vddd) i(vsd) v(outp) v(outn) v(p29) v(n29)
.save v(xcs.c1) v(xcs.c29) v(xcs.c63) v(xcs.cb1) v(xcs.cb0)
.save v(xcs.s1) v(xcs.s29) v(xcs.s63) v(xcs.sb1) v(xcs.sb0)
.save @m.xcs.xswp_r5c6.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xcs.xswn_r5c6.msky130_fd_pr__nfet_01v8_lvt[vth]
.save @m.xcs.xsrc_r3c4_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcs.xcas_r3c4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcs.xsrc_r5c6_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcs.xcas_r5c6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcs.xsrc_r7c7_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcs.xcas_r7c7.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcs.xsrc_r3c3_b1_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcs.xcas_r3c3_b1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.xcs.xsrc_r3c3_b0_0.msky130_fd_pr__nfet_01v8[vdsat] @m.xcs.xcas_r3c3_b0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.tran 10p 19.5n

.control
run

* Common node through the steps at 11, 14.3 and 17.7 ns
* The latches leave their operating point on the first ck edges, so the window starts at the fourth.
meas tran vc_1 min v(xcs.c1) from=10.5n to=19.5n
meas tran vc_29 min v(xcs.c29) from=10.5n to=19.5n
meas tran vc_63 min v(xcs.c63) from=10.5n to=19.5n
meas tran vc_b1 min v(xcs.cb1) from=10.5n to=19.5n
meas tran vc_b0 min v(xcs.cb0) from=10.5n to=19.5n
compose vc_all values $&vc_1 $&vc_29 $&vc_63 $&vc_b1 $&vc_b0
let vc_min_v = vecmin(vc_all)

* Clock to switch in cell 29, on and off
* The rising gate is timed where it passes the common node plus the switch threshold, both taken just before ck.
meas tran ck_on when v(ck)=v(vddd)/2 rise=1 from=10.5n
meas tran vc_on find v(xcs.c29) at=10.9n
meas tran vth_on find @m.xcs.xswp_r5c6.msky130_fd_pr__nfet_01v8_lvt[vth] at=10.9n
let level_on = vc_on + vth_on
meas tran sw_on when v(p29)=$&level_on rise=1 from=10.9n
meas tran ck_off when v(ck)=v(vddd)/2 rise=1 from=13.8n
meas tran vc_off find v(xcs.c29) at=14.2n
meas tran vth_off find @m.xcs.xswn_r5c6.msky130_fd_pr__nfet_01v8_lvt[vth] at=14.2n
let level_off = vc_off + vth_off
meas tran sw_off when v(n29)=$&level_off rise=1 from=14.2n
let t_on = sw_on - ck_on
let t_off = sw_off - ck_off
compose t_all values $&t_on $&t_off
let t_sw_ns = vecmax(t_all) * 1e9

* Headroom at full scale, just before the step back
* vdsat is the model's own figure for each device at this point of the run. The array names its
* devices by slot (cell 1 in r3c4, 29 in r5c6, 63 in r7c7, the binary cells in r3c3), so these
* paths follow its slot table.
foreach cell 1 29 63 b1 b0
  meas tran vs_$cell find v(xcs.s$cell) at=14.2n
  meas tran vcn_$cell find v(xcs.c$cell) at=14.2n
end
meas tran dss_1 find @m.xcs.xsrc_r3c4_0.msky130_fd_pr__nfet_01v8[vdsat] at=14.2n
meas tran dsc_1 find @m.xcs.xcas_r3c4.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=14.2n
let ms_1 = vs_1 - dss_1
let mc_1 = vcn_1 - vs_1 - dsc_1
meas tran dss_29 find @m.xcs.xsrc_r5c6_0.msky130_fd_pr__nfet_01v8[vdsat] at=14.2n
meas tran dsc_29 find @m.xcs.xcas_r5c6.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=14.2n
let ms_29 = vs_29 - dss_29
let mc_29 = vcn_29 - vs_29 - dsc_29
meas tran dss_63 find @m.xcs.xsrc_r7c7_0.msky130_fd_pr__nfet_01v8[vdsat] at=14.2n
meas tran dsc_63 find @m.xcs.xcas_r7c7.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=14.2n
let ms_63 = vs_63 - dss_63
let mc_63 = vcn_63 - vs_63 - dsc_63
meas tran dss_b1 find @m.xcs.xsrc_r3c3_b1_0.msky130_fd_pr__nfet_01v8[vdsat] at=14.2n
meas tran dsc_b1 find @m.xcs.xcas_r3c3_b1.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=14.2n
let ms_b1 = vs_b1 - dss_b1
let mc_b1 = vcn_b1 - vs_b1 - dsc_b1
meas tran dss_b0 find @m.xcs.xsrc_r3c3_b0_0.msky130_fd_pr__nfet_01v8[vdsat] at=14.2n
meas tran dsc_b0 find @m.xcs.xcas_r3c3_b0.msky130_fd_pr__nfet_01v8_lvt[vdsat] at=14.2n
let ms_b0 = vs_b0 - dss_b0
let mc_b0 = vcn_b0 - vs_b0 - dsc_b0
compose margin values $&ms_1 $&mc_1 $&ms_29 $&mc_29 $&ms_63 $&mc_63 $&ms_b1 $&mc_b1 $&ms_b0 $&mc_b0
let headroom_mv = vecmin(margin) * 1e3

* Driver energy, two periods with one toggle of every driver in each
* The ck gates are charged from the clock source, so they are not counted here.
meas tran i_drv avg i(vsd) from=11n to=17.6667n
meas tran v_drv find v(vddd) at=11n
let e_toggle_fj = -i_drv * v_drv * 6.6667n / 130 * 1e15
let p_drv_mw = -i_drv * v_drv * 1e3

echo "vc_min_v = $&vc_min_v"
echo "t_sw_ns = $&t_sw_ns"
echo "headroom_mv = $&headroom_mv"
echo "e_toggle_fj = $&e_toggle_fj"
echo "p_drv_mw = $&p_drv_mw"
.endc
.end
