Model time grid
===============

Spur near a third of the rate
-----------------------------

The real-number model used to compute its outputs on a fixed 10 ps step (STEP_NS), and the
runner wrote whatever value was current at its 8 points a period. 10 ps does not divide the
3.333 ns period, so each written point was up to 10 ps old, by an amount that repeated every
three periods. Where the output still moved at the read instant, that age modulated the record
at fs/3 and put a spur at fs/3 less or plus the tone. At tt the sfdr bench's tone of 509 cycles
hardly showed it, but a tone of 1,363 cycles in 4,096 samples read 59.5 dBc with a spur at
100.2 MHz, and at ss even the 509-cycle tone lost 6 dB.

The model now has a function, present(), that adds up the held levels and the terms of the
recent latch edges at the current simulation time. The runner calls it at every instant that it
writes, so each point is exact whatever the period and the number of points a period. outp and
outn are still updated every STEP_NS for benches that watch them continuously, such as the
logic bench. The runner sets STEP_NS to zero, which turns that update off and cuts the model's
part of an sfdr run from about 20 s to 3 s of CPU.

The table gives the model's SFDR on the sfdr bench's tone with the terms fitted from the sfdr
bench's own block runs at tt and ss, with the old 10 ps step, with a 1 ps step for reference,
and with the exact read (model runs in Icarus, 2026-12-25). An ideal 8-bit DAC, its codes held
for the 8 points of each period, reads 67.79 dBc at 509 cycles and 67.43 dBc at 1,363 cycles.

======  ======  ====================  =========  ==========
Corner  Cycles  10 ps step, dBc       1 ps, dBc  Exact, dBc
======  ======  ====================  =========  ==========
tt      509     67.53                 67.75      67.78
tt      1363    59.49 (100.20 MHz)    67.40      67.39
ss      509     61.90 (137.26 MHz)    67.84      67.78
ss      1363    53.90 (0.15 MHz)      67.38      67.39
======  ======  ====================  =========  ==========

The model tests now include a tone of 1,363 cycles on ideal cells, with the delay set so that
each step lands 5 ps before a read instant. It must read the ideal DAC's figure within 0.5 dB.
With the old 10 ps step the same record leaks -34 dBc beside the carrier and fails, and with
the exact read it gives 67.43 dBc.
