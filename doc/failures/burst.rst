Whole-macro burst failures
==========================

Wake-up time read from a clock spike
------------------------------------

The first tt burst read t_wake_ns = 110.6 although ready rose at 82.0 ns and every sample
after it was within 0.05 LSB of full scale (burst bench, tt, 2026-12-24). The latch clock
couples a spike of about 0.27 mA into the differential output every period, for about
0.3 ns, whatever the code, so the last exit of the continuous waveform from the 0.5 LSB band
was simply the last latch edge of the hold. The measurement now looks for the band entry in
the period of the first settled sample from which every later sample of the hold stays in the
band, and the same run reads 83.9 ns. The spike itself is left in the design for now; it sits
well inside the period and does not reach the settled samples at tt and ff.

Pattern samples off by half an LSB at ss
----------------------------------------

At ss the largest pattern error was 0.57 LSB, on the 0x00 to 0xFF step, against the 0.5 LSB
limit, and the same sample counted once in code_errors because it is a full-scale sample after
ready (burst bench, ss, 2026-12-24). The error is not a settling tail: the output reaches its
level within 1 ns and then holds an offset that depends on the code being evaluated next. The
L3 gates evaluate the next code in ph3, in the middle of the sampled period, and their edges
reach the output through the drivers. A sample followed by 0x80 reads about 0.2 LSB below one
followed by 0x00 in the zero hold, and 0xFF followed by 0x7F reads 0.57 LSB high. A first
attempt added 5 pF to vbc, and 1.2 pF to vbn as well, on the idea that the bias lines carry the
disturbance; the figure only moved to 0.48 LSB and the bias overshoot on wake-up grew (see
below), so the capacitors were not kept. Two diagnostic runs outside the
product then replaced the bias lines with ideal sources at their settled ss values: vbc alone
gave 0.471 LSB and vbc with vbn gave 0.477 LSB (burst bench, ss, scratch copies of csarray,
2026-12-24). The bias lines therefore carry only about 0.1 LSB of the error, and the rest comes
from the cells, the drivers or the output network. The path is not yet found, and the row stays
in the list of open items with its figure.

Bias overshoot on wake-up
-------------------------

In every burst the array current overshoots while the bias wakes: at ss, outp carries 3.3 mA
at the 0x80 code 18 ns after en, against 1.95 mA once settled. vbc rises more slowly than vbn,
and until it does the cascode of the diode is off, so the reference charges vbn past its final
value. The overshoot is gone about 30 ns after en and does not reach ready. With 5 pF more on
vbc it reached 5.2 mA and moved one sample of the forced 0x80 code by 1.07 LSB, so a larger
vbc capacitance must not be added without a faster vbc start-up.

The ss offset was a clock glitch, not a settling error
------------------------------------------------------

The note above read the 0.57 LSB error at ss as an offset held until the next latch edge.
That reading was wrong. The burst record at 50 ps steps shows a glitch of 3 to 6 LSB about
0.6 ns before every sample instant at ss, whose first lobe follows the held code. The fall of
ck precharged the latch nodes of every driver, and the rising node kicked the held switch gate
through the output stage. The settle figure was the difference of two glitch tails, one of
them on the closing 0xFF hold that sets the full-scale reference. A set-reset latch now sits
between the sense stage and the output stage of swdrv and holds through the precharge. The
cell bench prints the glitch at the sample instant, 0.0018 LSB at ss and 0.0009 LSB at ff
(cell bench, ss and ff, extracted array, 2026-12-24).

Bias lines kicked by the gate lines of the drawn array
------------------------------------------------------

The first burst with the extracted array read 27 code errors and settle 2.75 LSB at tt and
33 errors and 5.45 LSB at ss (burst, tt and ss, 2026-12-24). After every large step the
output drifted by 2 to 3 % of full scale over the next period. A cell-and-driver transient
with the extracted array showed vbc jumping by -104 mV on a full-scale up-step and +200 mV on
a down-step, and vbn moving by +7 mV and then -4.5 mV, each recovering over several ns. The
gate lines coupled unequally to the bias rails (P lines 27.6 fF and N lines 72.1 fF to vbc,
59.4 fF and 64.7 fF to vbn), so the opposite swings of p and n did not cancel. The schematic
had only grounded wire estimates, so the coupling was invisible before the array was drawn.
The bias rails now run under a grounded met1 shield, and each cell's p and n lines are routed
as a mirrored pair. The gate lines couple 1.3 fF in all to vbn and 1.4 fF to vbc, P and N
equal within 0.2 fF. The same transient then shows vbc moving by 8 mV and recovering within
1 ns, with the output within 0.01 LSB of its level 1.5 ns after the step (scratch transient,
tt, extracted array, 2026-12-24). The shield put vbc on the cascode gate poly and vbn in li,
which are far more resistive than met1. The array is extracted with capacitance only, so no
simulation here includes that resistance. A transient with an RC extraction was started and
was stopped unfinished after 90 minutes, so it gave no figure.
