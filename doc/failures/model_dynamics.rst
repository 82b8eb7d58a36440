Model dynamics
==============

Model output ahead of the macro's
---------------------------------

On the whole-macro burst at tt the model's output led the transistors' by about 160 ps, so
their difference over whole periods was several LSB while the settled samples agreed within
0.005 LSB. The fit's transient drove the drivers' ck from an ideal pulse through 50 Ω, while in
the macro ck comes from ph3b through the clock buffer's NAND2 and inverter, so the fitted delay
left out the clock path. The fit's transient now holds clkbuf and drives its ph3b pin as the
bench drives the macro's, and every step is timed from that pin. The fitted delay went from
0.139 ns to 0.303 ns at tt, and the other terms moved by 1 to 3 % (fit bench, tt, nominal,
2026-12-25). On the tt burst record of commit 5495bd7 the whole-period RMS difference between
model and transistors fell from 11.4 LSB to 2.3 LSB, and the settled RMS difference stayed at
0.005 LSB. The burst now prints the whole-period figure as model_periods_rms_lsb.

Dynamic residue short of the transistors'
-----------------------------------------

The tone bench compares the largest harmonic of the dynamic residue (period average less each
code's static level) on a 64-sample, 9-cycle tone. At tt the transistors' residue peaks in H2 at
-57.9 dBc, with H3 close behind at -59.5 dBc, while the model's largest is -63.3 dBc, in the bin
of H25 (tone bench, tt, nominal, 2026-12-25). The model is 5.4 dB optimistic against a row of
-1 to +3 dB. The linear part of the residue agrees within 0.3 % (21.70 against 21.77 LSB at the
tone's own bin), so the delay and settling terms are right and the missing part is
code-dependent.

An even harmonic in the differential output needs something that differs between the sides or
between the cells, since swapping outp and outn maps code x to 255 - x. A regression of the
transistors' residue less the model's on the signed sum of the places of the switching cells in
the decoder order, (k - 32)/31 for unary cell k, took the unexplained H2 from 0.143 LSB to
0.056 LSB. So a cell's switching time follows its place, most likely through the lengths of its
gate lines in the drawn array.

Three attempts, each on the tt records of the same run:

1. The model as fitted, with shared step, ring and glitch terms: -5.37 dB (model -63.29 dBc,
   transistors -57.91 dBc).
2. Separate glitch areas for each side and direction, from fits of the p and n records apart:
   the areas of a switching cell came to -1.19 and -6.60 fC on outp and +1.25 and -8.99 fC on
   outn, whose differential part that grows with the size of a step is only -0.05 fC a cell,
   about one sixth of what the residue holds. Not kept.
3. A glitch area per cell that grows linearly with its place in the decoder order, fitted from
   steps of the first and the last unary cell alone (two more latch edges in the fit's transient,
   0xFF to 0xFB and back). Fitted by least squares on the glitch's shape, the term came to
   0.16 fC and raised the model's H2 from 0.010 to 0.049 LSB against the transistors' 0.152 LSB,
   which left the difference at -5.51 dB. Fitted from the residual areas of the same steps it
   came to 1.48 fC and overshot to +7.8 dB. A value near 0.5 fC would meet the row, so the
   difference between the first and the last cell is not a straight line in the place of a
   cell, and steps of two single cells cannot pin the term down. Not kept, because neither fit
   moves the figure into the row.

The row stays in ``signoff/pending`` with its figures. A term fitted from steps of groups of
cells across the array, or a fit that matches each step's area rather than its shape, is the
next thing to try.
