wake: bias wake-up with the array at full scale

* supplies
Vdda vdda 0 {vdd}
Von on 0 {vdd}

* enable rises at 2 ns
Ven ensource 0 pwl(0 0 2n 0 2.1n {vdd})
Ren ensource en 50

* reference
Iref 0 iref 502u
Rref iref 0 100k
Cref iref 0 1p

Xbias iref en vbn vbc vdda 0 bias
Xcs vbn vbc on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 on 0 outp outn vdda 0 csarray

* outputs into 50 ohm through ammeters
vmp loadp outp 0
vmn loadn outn 0
Rp vdda loadp 50
Rn vdda loadn 50

* Tighten reltol, because the 0.39 mV band is below the default tolerance on 0.9 V
.option reltol=1e-5

.control
save v(vbn) v(vbc) i(Vdda) i(vmp) i(vmn)

* Bound the step at 200 ps, not at the 20 ps print step
* The bias settles over tens of ns, and reltol holds the step short through the start-up.
tran 20p 100n 0 200p

* settle time of vbn
meas tran vbn_final find v(vbn) at=100n
let error = abs(v(vbn) - vbn_final)
meas tran settled when error=0.39m cross=last
let t_vbn = (settled - 2.05n) * 1e9
echo t_vbn_ns = $&t_vbn
echo vbn_final_v = $&vbn_final

* array current against its settled value
let iarray = i(vmp) + i(vmn)
meas tran iarray_final find iarray at=100n
meas tran iarray_peak max iarray from=2.05n to=100n
let overshoot = 100 * iarray_peak / iarray_final - 100
echo overshoot_pct = $&overshoot
let drift = abs(iarray - iarray_final) / iarray_final
meas tran unsettled when drift=2m cross=last
let t_settle = (unsettled - 2.05n) * 1e9
echo t_settle_ns = $&t_settle

* idle current in power-down
meas tran idle avg i(Vdda) from=1n to=1.9n
let idd_off = -idle * 1e6
echo idd_off_ua = $&idd_off

* CPU of this run, for the cost table
shell python3 $ROOT/mersteer/cpu.py
.endc
.end
