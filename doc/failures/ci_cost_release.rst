Run cost of the release bench
=============================

The release bench runs the whole macro (3,572 MOS and the extracted array) through the release
of force with 0x7F applied. Its deck used to start in power-down, raise en just after the first
ph3 rise and simulate the whole wake-up: two rises through the enable synchroniser and ten
counts, so force fell at 45 ns and the run stopped at 65 ns. A 20 ps step bound held over the
whole run gave 3,940 time points and 489 s of CPU at ss. Only the last ten periods (31.7 ns to
65 ns) are read by cells_max, and force_margin_ps reads one period around the release.

CPU figures below are the ngspice process's own (``cpu_s``) on copies of the decks that signoff
wrote. The machine was shared with other whole-macro runs (load 4 to 9 on 8 cores), so every
figure reads high against a quiet core, and the same deck varied by 15 % from one run to the
next (2026-12-25). Iteration and time point counts come from ``rusage all`` and do not depend
on the load.

Where the time goes
-------------------

About 35 s of every run is spent reading the kit and expanding the netlist (538,183 lines), and
the operating point takes about 25 s. The rest is the transient, at about 5 Newton iterations
a time point whatever the step bound, so the cost follows the number of time points and the
number of device loads in each.

Start state
-----------

The deck now starts 3.5 periods before the window, at 20 ns of the old run, with en already
high. The slave latch of each of the seven flip-flops in the synthesised sequencer is set with
``.ic`` (synchroniser set, count 2, done clear), and the operating point solves the bias and
the rest of the logic around them. ph3 is low at the start, so every slave latch holds until
the next rise. The decoder and the drivers leave the operating point in no particular state
and carry the forced code (0x80, 32 cells) after about 2.3 periods, which leaves a settled
period ahead of the window. The release falls on the same ph3 rise as before.

The flip-flops are named by instance (x13 to x16 for the count, x17 and x19 for the
synchroniser, x20 for done), because CI writes the decks before it synthesises the
sequencer. ngspice ignores ``.ic`` on a node that does not exist, so ``t_release`` is measured
within the expected period only, and a start state that missed voids the run. If you
resynthesise the sequencer and its flip-flops are renamed, update the names in
``benches/gen_release.py``. The generator stops while a synthesised netlist at hand disagrees
with them.

Note that the times the bench prints (``t_ready``, ``t_release``, ``t_force``, ``t_forceb``,
``t_k1``) now count from the start state and read 20 ns less than before. No row reads them.

Settings tried
--------------

These runs were made at ss without mismatch. The draft of the first line held a loose trtol
(40) through the wake-up, the 20 ps bound from one period before the release to two after, and
device bypass. The others start from the set state, 2.5 or 3.5 periods ahead of the window.
Where a span is given, the 20 ps bound is held only from that many periods before the release
to that many after, and ngspice steps by truncation error alone elsewhere.

==========================================  =======  ======  =========  =========  =======================
Setting                                     CPU      Points  cells_max  Margin     Outcome
==========================================  =======  ======  =========  =========  =======================
Committed deck, 20 ps bound                 489 s    3,940   32.12506   631.12 ps  reference
Draft, wake-up simulated                    303 s    1,981   32.12434   631.10 ps  superseded
State 2.5 ahead, 20 ps bound                404 s    2,554   32.12506   631.10 ps  window opens settling
Same, bypass                                288 s    2,554   32.12434   631.25 ps  bypass kept
State 2.5 ahead, 40 ps bound, trtol=1       > 420 s                                stopped
State 3.5 ahead, bypass, 40 ps bound        271 s    1,756   32.12474   626.40 ps  margin 4.7 ps short
Same, span 0.5 and 2                        244 s    1,656   32.12436   631.11 ps
Same, span 0.1 and 0.5                      215 s    1,448   32.11936   631.13 ps  span kept
Span 0.5 and 2, trtol=15 outside            235 s    1,508   32.12437   631.30 ps  trtol kept
Same, reltol=2e-3                           218 s    1,399   32.12438   631.38 ps  not kept
Same as trtol=15, ngbehavior cleared        268 s    1,508   32.12437   631.30 ps  no effect
Span 0.1 and 0.5, trtol=15, noopiter        248 s    1,279   32.12292   631.30 ps  new deck
==========================================  =======  ======  =========  =========  =======================

A 40 ps bound moves the crossings of force, forceb and k1, as in the cell bench, so the 20 ps
bound is held across the release alone. With trtol=1 the steps grow shorter than under the
20 ps bound, and the run was stopped after 420 s. trtol=15 outside the bound cut 150 time points
and changed neither figure. cells_max peaks about 1.4 periods after the release, when the drivers
of the 63 cells move with the latch clock, and reads within 0.006 cell without the bound there.
reltol=2e-3 saved time points but not Newton iterations, and it loosens every node, so it was
not kept. Clearing ngbehavior after the kit is read left the iterations exactly as they were,
and the higher CPU of that run is the load.

The operating point from the start state never converges with plain Newton, so ``noopiter``
goes straight to gmin stepping and saves 100 of its 435 iterations.

ngspice prints "Too many iterations without convergence" when the first ``stop when`` ends a
segment, and "pause requested" at the later ones. The message is harmless here. The segments
resume where they stopped, and signoff does not count it as an error.

Old and new figures
-------------------

The committed deck (with the CPU line added) and the new one were run at ss, at ff and for the
ten mismatch samples at ss, where the rows run. The new deck ran under signoff, and the
committed deck on signoff's headers for the same corner and seed. Old and new runs of a sample
shared the machine at the same hours (load 4 to 9). The old ff figures are those recorded for
the committed deck, which was not run again at ff.

============  =============  =============  ==========  ==========  =======  =======
Run           cells_max old  cells_max new  Margin old  Margin new  CPU old  CPU new
============  =============  =============  ==========  ==========  =======  =======
ss            32.12506       32.12288       631.12      631.54      489 s    304 s
ff            32.125         32.12403       888.78      888.86      -        263 s
ss sample 1   32.12081       32.12036       638.75      639.07      433 s    295 s
ss sample 2   32.12029       32.11969       581.92      582.35      498 s    255 s
ss sample 3   32.12683       32.12475       645.06      645.91      520 s    255 s
ss sample 4   32.12609       32.12345       644.00      644.50      559 s    264 s
ss sample 5   32.12292       32.12368       658.88      658.96      569 s    250 s
ss sample 6   32.12284       32.12078       616.36      617.44      535 s    268 s
ss sample 7   32.12397       32.12355       597.50      598.88      516 s    255 s
ss sample 8   32.12526       32.12555       598.39      598.97      572 s    246 s
ss sample 9   32.12306       32.12124       631.09      631.79      500 s    254 s
ss sample 10  32.12803       32.12744       618.96      619.00      486 s    236 s
============  =============  =============  ==========  ==========  =======  =======

cells_max is in cells and the margin in ps. The largest changes are 0.0026 cell in cells_max
and 1.4 ps in force_margin_ps.

Against the budget
------------------

The budget allows 120 s a run, against 270 s for the committed deck on a loaded machine. On
this machine at load 4 to 9 the committed deck took 433 to 572 s a run and the new deck 236 to
304 s, about 2.0 times less, so the budget is not reached. About 60 s of each run is reading the kit
and solving the operating point, which no setting of the transient can remove.

A start state for the 65 drivers and the decoder (their latches and dynamic nodes set for the
forced code) would let the run start about one period ahead of the window instead of 3.5, and
save about a fifth of the transient. It was not tried.
