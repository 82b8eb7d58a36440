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

Smooth phase edges (2026-12-25)
-------------------------------

The burst bench now drives its phases from tanh edges (``mersteer/edges.py``), which set no
breakpoints, and the release bench takes its phase sources from the burst bench. ph1, ph2 and
their complements now have tanh edges of the same 10 to 90 % time (50 ps) and centres as the
old ramps. ph3 and ph3b keep their straight ramps, for the reason given below. The 20 ps span
now opens half a period before the release instead of a tenth, and still closes half a period
after it. Everything else in the deck is unchanged.

Trials
~~~~~~

The trials ran at ss without mismatch, on copies of the decks that signoff wrote in the CI
baseline run with the new stimulus and control lines in place. Three ran at a time on a machine
that carried other runs (load 5 to 8). The CPU is the user and system time of the ngspice
process, and the baseline's is that of the CI run with every core busy.

==================================================  ======  =======  =========  ==========  ===============
Setting (ss)                                        Points  CPU      cells_max  Margin      Outcome
==================================================  ======  =======  =========  ==========  ===============
Baseline deck (ramps, span -0.1 to 0.5)             1,304   119 s    32.12288   631.54 ps   reference
All tanh, span -0.1 to 0.5                          470     79 s     32.11126   629.79 ps   margin 1.75 ps
                                                                                            low, rejected
All tanh, no span, trtol=15                         374     75 s     32.12117   409.83 ps   rejected
All tanh, no span, trtol=7                          661     100 s    32.12654   626.31 ps   rejected
All tanh, 20 ps bound throughout                    2,264   132 s    32.12469   630.75 ps   reference of
                                                                                            the tanh edges
All tanh, span -0.5 to 0.5                          500     66 s     32.10989   631.89 ps   run everywhere,
                                                                                            rejected
All tanh, span -1 to 1                              677     71 s     32.10998   629.08 ps   not kept
ph3 ramps, others tanh, span -0.5 to 0.5            869     89 s     32.12045   632.14 ps   kept
==================================================  ======  =======  =========  ==========  ===============

Without the span, the crossings of force, forceb and k1 fall on long steps and the margin is
lost, as with the ramps. With the 20 ps bound held through the whole run, the tanh edges read
the margin 0.8 ps below the baseline, so the edge shape itself moves it by less than the 1 ps
that a change may move it. The rest of the spread between the settings is the step history
ahead of the span.

The all-tanh deck with the span from -0.5 to 0.5 was run under signoff at ss, at ff and for the
ten mismatch samples at ss. At ss it read 631.89 ps and 32.10989 cells. At ff the margin read
886.91 ps against 888.86 ps (1.95 ps low). Six of the nine samples that finished moved the
margin by 1.2 to 5.8 ps. In sample 10, force was released one period late (ready at 28.91 ns
against 25.54 ns), so t_release found nothing and the run failed. The operating points of that
sample matched the baseline's everywhere but in the drivers, so the count went wrong during the
transient. Outside the span ngspice steps up to 0.9 ns, and a tanh edge sets no breakpoint, so a
step most likely crossed a ph3 edge of the sequencer. With ph3 and ph3b on ramps, which
are breakpoints, sample 10 released on time (619.51 ps), and that deck was kept.

The operating point of the kept deck at ss still ends in gmin stepping, as before, and every
node of it is within 10 mV of the baseline's.

Old and new figures
~~~~~~~~~~~~~~~~~~~

The new figures come from ``signoff sim signoff/mersteer.toml release --corner ss,ff --samples
0 -j 2`` and ``--corner ss --samples 10 -j 3`` on the committed deck (2026-12-25). The machine
carried other runs (load 4 to 7), and the frozen reference deck took 4.541 s a copy (three
copies at once) just after them. The old figures are those of the CI baseline run of the
previous commit, with every core busy (reference 4.633 s).

============  =============  =============  ==========  ==========  =======  =======
Run           cells_max old  cells_max new  Margin old  Margin new  CPU old  CPU new
============  =============  =============  ==========  ==========  =======  =======
ss            32.12288       32.12045       631.54      632.14      118.9 s  86.8 s
ff            32.12403       32.12523       888.86      889.83      126.6 s  83.2 s
ss sample 1   32.12036       32.11781       639.07      639.67      122.8 s  87.7 s
ss sample 2   32.11969       32.11653       582.35      583.01      114.9 s  82.3 s
ss sample 3   32.12475       32.12161       645.91      646.10      120.9 s  87.1 s
ss sample 4   32.12345       32.12391       644.50      645.05      109.5 s  87.6 s
ss sample 5   32.12368       32.11960       658.96      659.66      122.0 s  88.3 s
ss sample 6   32.12078       32.11877       617.44      617.24      129.2 s  91.4 s
ss sample 7   32.12355       32.11893       598.88      599.04      117.7 s  90.7 s
ss sample 8   32.12555       32.11958       598.97      599.07      116.8 s  86.0 s
ss sample 9   32.12124       32.11984       631.79      631.88      109.7 s  85.5 s
ss sample 10  32.12744       32.12147       619.00      619.51      109.7 s  82.9 s
============  =============  =============  ==========  ==========  =======  =======

cells_max is in cells and the margin in ps. The largest changes are 0.006 cell in cells_max
(samples 8 and 10) and 0.97 ps in force_margin_ps (ff), within the 0.02 cell and 1 ps that a
change may move them, though the ff margin is close to its bound. The time points fell by a third
(785 to 889 against 1,264 to 1,319). The twelve runs cost 1,040 s of CPU against 1,419 s, or 229
against 306 reference copies, 25 % less. The aim of about 800 s is not reached. The sections above
put about 60 s of each run in reading the kit and solving the operating point, which was not
measured again.

Newton iterations (2026-12-26)
------------------------------

At ss sample 1 the deck with tanh edges on ph1 and ph2 took 6,610 Newton iterations for 884
accepted and 154 rejected time points, or 6.4 for every point tried. The operating point took
242 of them.

Where they go
~~~~~~~~~~~~~

A copy of the deck that stopped every nanosecond and printed ``rusage`` shows 3.6 to 4.6
iterations a point inside the 20 ps span, 4.4 to 6.6 outside it, and 10 to 15 in four
nanoseconds of the tail after the release. Note that the stops set breakpoints of their own, so
that copy took 1,057 points. The circuit has no quiet stretch, because the decoder, the drivers and
the sequencer are clocked in every period. The median step moves about 650 nodes by more than 1 mV.
Outside the span the steps grow to 150 to 400 ps and cross whole edges of ph1 and ph2, which set
no breakpoints, so the solve at the end of such a step starts from the state before the edge.

The straight ramps of ph3 and ph3b set four breakpoints a period. After each one ngspice drops to
first order and to a tenth of the step before it, which after the end of a ramp is 1.4 to 5 ps,
and it takes about eight points to grow back. These restarts account for most of the points
around ph3.

Settings that changed nothing:

- ``itl4`` at 5 or at 20 left every count and figure as it was, so this ngspice does not read it.
- trtol 15 in place of 7 inside the span gave the same run to the last digit, because the 20 ps
  bound sets every step there.
- ``abstol=1e-10`` moved the iterations by 1 %, so the current tolerance does not hold the
  solve back.
- Without bypass, the transient took about as many iterations (6,189) at twice the CPU, so bypass
  saves device loads and not iterations.

Trials
~~~~~~

The trials ran ngspice on the decks that signoff wrote for each run, with its header for the
corner and seed and its start-up file (one thread), and with ``rusage all`` added before the
CPU line. Old and new decks ran on the same inputs, three at a time, while the machine carried
other runs (load 3 to 6 on 8 cores). CPU is the user and system time of the ngspice process.
Iterations are the total of ``rusage``, operating point included.

=============================================  ==========  ======  ========  =====  =========  =========  ====================
Setting (ss sample 1)                          Iterations  Points  Rejected  CPU    cells_max  Margin     Outcome
=============================================  ==========  ======  ========  =====  =========  =========  ====================
Deck before (trtol 15 outside the span)        6,610       884     154       106 s  32.11781   639.67 ps  reference
Bypass off                                     9,458       853     149       199 s  32.11740   639.33 ps  bypass stays
abstol=1e-10                                   6,676       883     149       100 s  32.11776   639.68 ps  no effect
itl4=5 (and 20)                                6,610       884     154       105 s  32.11781   639.67 ps  not read
vntol=1e-4                                     6,391       882     160       90 s   32.11817   639.81 ps  not kept
method=gear                                    7,750       1,152   315       115 s  32.11579   639.34 ps  not kept
trtol 7 outside the span                       7,218       1,090   290       112 s  32.12007   639.47 ps  not kept
trtol 15 inside the span                       6,610       884     154       92 s   32.11781   639.67 ps  no effect
trtol 30 outside the span                      6,198       744     70        85 s   32.11871   639.33 ps  kept
trtol 40 outside the span                      6,279       681     45        91 s   32.11263   635.26 ps  margin 4.4 ps low
trtol 60 outside the span                      4,966       576     16        85 s   32.44626   633.08 ps  spike at 18 ns
trtol 60 to the window, then 30                5,766       706     52        77 s   32.11840   632.68 ps  margin 7.0 ps low
trtol 100 to the window, then 30               6,157       691     42        89 s   32.11871   632.04 ps  margin 7.6 ps low
100 ps bound everywhere                        6,044       855     166       98 s   32.12148   620.81 ps  diagnostic
Breakpoints ahead of ph1 and ph2 edges         6,802       1,162   164       100 s  32.12043   639.97 ps  not kept
ph3 from B sources, all corners marked         6,600       883     151       86 s   32.11779   639.68 ps  control
Fall end unmarked                              6,381       816     157       93 s   32.12127   640.56 ps  margin 0.9 ps high
Fall end unmarked, trtol 30                    5,047       621     50        70 s   32.11503   640.55 ps  margin 0.9 ps high
Same, before the span only                     5,892       682     57        75 s   32.11864   639.54 ps  not run further
Same, outside the span                         5,263       638     54        69 s   32.11545   639.54 ps  failed at ss, ff
No ph3 corner after the first period           5,171       522     102       74 s   32.10244   638.26 ps  margin 1.4 ps low
Same, trtol 30                                 4,272                                33.55663   none       force never released
=============================================  ==========  ======  ========  =====  =========  =========  ====================

Looser truncation error outside the span shortens the run in points but not in the same measure
in iterations, because the longer steps each take more. At trtol 30 the rejected points fell by
half. Above 30 the figures move: at 40 force_margin_ps read 4.4 ps low, and at 60 a spike of 32.45
cells came up at 18 ns, ahead of the release.

The margin follows the step history of the whole run at the ps level. A looser trtol before the
window alone, where nothing is read, moved the 90 % crossing of forceb by 7 ps. That crossing sits
on the slow tail of the forceb rise, so a few mV move it by ps. This is why every change to the
steps was run on more samples than the rows need.

Breakpoints 40 ps ahead of each edge of ph1 and ph2 (one pulse() that drives a resistor) cut the
iterations for each accepted point from 7.5 to 5.9, but added a third more points, and the total
rose.

For the ph3 corners, ph3 and ph3b were drawn by B sources with the same ramps, and a pulse() into
a resistor set the breakpoints. With all four corners marked, the run matched the deck before
within 0.01 ps. With the end of the fall unmarked, the step no longer restarted from a few ps
after each fall, and with trtol 30 the run took a quarter fewer iterations, but t_k1 moved by 1 ps.
Left unmarked outside the span only (``alter`` switches the pulse() at the stops), the run took
20 % fewer iterations at sample 1, with the margin within 0.13 ps and cells_max within 0.003 cell,
but it failed at other runs. At ss, force_margin_ps read 2.86 ps low (forceb again). At ff, a
spike of 33.06 cells came up at 23.5 ns. Samples 2 and 3 moved the margin by 0.98 and 1.35 ps. It
was not kept. Left unmarked before the span only, the run took 11 % fewer iterations at sample 1.
Its steps up to the span are those of the run that failed at ss, so it was not run further.

Note that a pulse() with no width (pw=0) sets its breakpoints in the first period only. The runs
without ph3 corners came from such a pulse(). With trtol 30 on top, the sequencer went
wrong, ready never rose and force was not released within the run, as with tanh edges on ph3.

The operating point at ff ends in dynamic gmin stepping after 836 iterations, about 17 s. In a
copy that stopped 2 ps into the transient, the default took 1,008 iterations at ff and 547 at ss.
With ``gminsteps=0`` (source stepping) it took 436 at ff, every node within 0.1 mV of the default,
but 1,066 at ss. The deck cannot tell the corners apart, so this was not changed.

Old and new figures
~~~~~~~~~~~~~~~~~~~

The kept change is trtol 30 in place of 15 outside the span. Every other line of the deck is as
it was. The table gives the trial runs described above (2026-12-26), old and new decks on the
same headers. The new deck was then run under signoff (``signoff sim signoff/mersteer.toml release
--corner ff --samples 0`` and ``--corner ss -j 2``, 2026-12-26), and every run printed the same
cells_max and force_margin_ps as its trial. Those twelve runs reported 71 to 85 s each and 944 s
in all (``cpu_s``), two at a time at load 4 to 5. The old deck was not run under signoff for all
twelve, so the table's CPU columns are the ones to compare.

============  =========  =========  ==========  ==========  =============  =============  ==========  ==========  =======  =======
Run           Iter. old  Iter. new  Points old  Points new  cells_max old  cells_max new  Margin old  Margin new  CPU old  CPU new
============  =========  =========  ==========  ==========  =============  =============  ==========  ==========  =======  =======
ss            6,232      6,131      869         742         32.12045       32.12568       632.14      631.68      98 s     98 s
ff            5,567      4,888      785         673         32.12523       32.11987       889.83      889.69      94 s     83 s
ss sample 1   6,610      6,198      884         744         32.11781       32.11871       639.67      639.33      106 s    85 s
ss sample 2   6,190      6,262      867         728         32.11653       32.11866       583.01      582.57      99 s     90 s
ss sample 3   6,213      6,022      863         743         32.12161       32.12918       646.10      645.67      90 s     87 s
ss sample 4   6,241      6,038      868         748         32.12391       32.12389       645.05      644.53      96 s     82 s
ss sample 5   6,266      6,421      847         735         32.11960       32.12292       659.66      659.56      92 s     90 s
ss sample 6   6,593      6,431      878         746         32.11877       32.12129       617.24      617.21      88 s     93 s
ss sample 7   6,839      5,781      889         734         32.11893       32.12294       599.04      598.76      90 s     74 s
ss sample 8   6,377      6,016      878         743         32.11958       32.12175       599.07      598.92      79 s     87 s
ss sample 9   6,320      6,315      870         743         32.11984       32.12176       631.88      631.47      78 s     88 s
ss sample 10  6,019      5,593      844         721         32.12147       32.12566       619.51      619.80      76 s     73 s
Total         75,467     72,096     10,342      8,800                                                             1,086 s  1,030 s
============  =========  =========  ==========  ==========  =============  =============  ==========  ==========  =======  =======

cells_max is in cells and the margin in ps. The largest changes are 0.0076 cell in cells_max
(sample 3) and 0.52 ps in force_margin_ps (sample 4), and force was released in the same period
in every run. The twelve runs took 4.5 % fewer Newton iterations and 15 % fewer time points. In
two of them the iterations rose, by up to 2.5 %, because the longer steps each take more. The
CPU fell by 5 %, which is within the spread of the load, so the counts are the firmer figure.

Against the aim
~~~~~~~~~~~~~~~

The aim of about 800 s for the twelve runs is not reached, and no setting of the steps found here
reaches it while both figures hold. About 20 to 30 s of each run is reading the kit, expanding
the netlist and solving the operating point. The settings that cut more iterations (the end of the
ph3 fall left unmarked, by up to a quarter, and a looser trtol before the window, by 13 %) moved
force_margin_ps by 1 to 7 ps, because the margin reads the slow tail of forceb.

These were not tried:

- A start state for the decoder and the drivers. At the start of the run the L3 nodes sit at
  0.47 V, between the rails, and the drivers carry the forced code from 2.3 periods on, so about
  a quarter of the run is spent before the window opens. Their latches and dynamic nodes could
  be set with ``.ic`` for the forced code, as the sequencer's are, and the run started about two
  periods later. The step history ahead of the span would change with it, so the margin would
  have to be checked at every run.
- Choosing the operating point's homotopy by corner (source stepping at ff).
- A looser vntol, which cut 3 % of the iterations at sample 1 but loosens every node, as reltol
  does above.
