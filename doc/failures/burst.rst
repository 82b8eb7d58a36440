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
