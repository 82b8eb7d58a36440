Bias and current array failures
===============================

Reference pass switch too weak at the slow corner
-------------------------------------------------

The first bias cut the diode from the iref pin with a single nfet_01v8_lvt (w = 8 um, gate
on vdda). At ss its source sits on vbn, near 0.93 V, so it had about 70 mV of overdrive.
The pin rose to 3.97 V, the bench's 100 kohm shunt and the leakage of the dump device
took the difference, and full scale fell to 2.1 mA (scratch operating point of bias and
csarray, ss, 2026-12-24). The switch is now a transmission gate of 20 um of nfet_01v8_lvt
and 40 um of pfet_01v8, which leaves the pin 0.08 V above vbn at tt and 0.32 V above it
at ss. The shunt still takes V/100 kohm from the reference (9.8 uA at tt, 12.5 uA at ss),
so full scale reads about 2 % low (3.92 mA at tt). The error is gain only and does not
affect DNL or INL.

Comparison in the lin bench's gate sources
------------------------------------------

The first lin run at tt read 4.1 LSB of DNL and 3.8 LSB of INL. Cells 15, 29, 57 and 58
came on four codes late, because the ngspice B-source comparison
``floor(v(code) / 4 + 0.01) >= k`` returned false when both sides were equal (scratch
test of the B-source alone, 2026-12-24). The unary gates now compare the code against
4k - 0.5, and the nominal run reads 0.003 LSB of DNL and INL.

Switch headroom at ss
---------------------

With 3 um switches the common node of a unary cell sat at 0.739 V at ss with the output
at 1.425 V, only 19 mV above the 0.72 V floor (scratch operating point, ss, 2026-12-24).
The unary switches are now 4 um wide, which puts c29 at 0.765 V. The 1 LSB switch at the
same current density (1 um) left cb0 at 0.725 V, because narrow devices have a higher
threshold, so the binary switches were widened to 2.4 um and 1.3 um (cb0 0.751 V,
cb1 0.762 V).
