Run cost of the decoder bench
=============================

The decoder bench runs the clock buffers, the decoder and the 65 switch drivers (about 2,400
MOS, schematic) for 69 periods at 300 MS/s, 231 ns in all. d[7:2] takes all 64 values and force
is high for four periods. The clock margins are timed in period 2, while the function check and
the droop read every period. The committed deck bounded the step at 10 ps from the start to
1 ns after period 2 and left the step to the truncation error after that. Its runs cost 565 s
of CPU at ss and 583 s at ff (decoder, ss and ff, 2026-12-25, load 4 to 7 on 8 cores).

CPU figures below are the ngspice process's own (``cpu_s``), on copies of the decks that signoff
wrote unless a signoff run is named. The machine was shared with other whole-macro runs (load 4
to 9 on 8 cores), so every figure reads high against a quiet core. Two copies of one deck run
side by side agreed within 1 %, but the CPU of each Newton iteration rose by about 40 % when the
load went from 5 to 8. Iteration and time point counts come from ``rusage all`` and do not
depend on the load, so you should compare settings by those counts first.

Where the time goes
-------------------

This split is from a copy of the committed deck at ss (load 5.4), with a CPU probe after each
part of the transient and at the end of the checks.

====================================================  =========  ==========  =======
Part                                                  Points     Iterations  CPU
====================================================  =========  ==========  =======
Reading the kit and netlist, operating point                                 22 s
0 to 11 ns, 10 ps bound                               1,337      4,448       56 s
11 ns to 231 ns, step set by the truncation error     7,983      34,114      429 s
Checks in the control block                                                  17 s
====================================================  =========  ==========  =======

The transient takes about 4.3 Newton iterations a time point, and 950 time points were rejected.
Each period holds about 13 source breakpoints (the edges of the three phase pairs and of the
data), and every breakpoint restarts the step small, so about 110 time points a period are spent even where
nothing is timed. Of the checks, the evaluate and precharge loops take 13 s and the function
check 4.6 s (measured by running the checks alone on a saved run).

Settings tried
--------------

Each setting was added to the committed deck alone or on top of the one before it, as named.
Figures are against the committed deck at the same corner (margins in ps, droop in % of the
swing).

=============================================  ======  ==========  ===========  ===========  ========================================
Setting                                        Corner  Iterations  Points       CPU (load)   Figures
                                                                   (rejected)
=============================================  ======  ==========  ===========  ===========  ========================================
committed deck                                 ss      38,562      9,320 (950)  523 s (5.4)  reference
``option trtol=20`` before ``resume``          ss      38,562      9,320 (950)  523 s (5.4)  identical, the option is ignored
``option reltol=3e-3`` before ``resume``       ss      38,562      9,320 (950)  528 s (5.3)  identical, the option is ignored
``.option trtol=20``                           ss      32,689      7,485 (364)  468 s (5.2)  margins and droop unchanged,
                                                                                             eval_l1, eval_l3, precharge_l2 and
                                                                                             precharge_l3 10 ps longer
10 ps bound only from 0.3 ns before to 0.3 ns  ss      36,698      8,688 (983)  526 s (5.2)  margins within 0.006, droop -0.0001
after period 2
the same                                       ff      35,531      8,505 (859)  650 s (7.7)  margins within 0.005, droop unchanged
bound around period 2 and trtol=20             ss      30,613      6,798 (379)  539 s (7.6)  margins within 0.011, droop unchanged
the same                                       ff      29,490      6,665 (307)  511 s (7.4)  droop 5.682 against 4.993
bound around period 2 and trtol=12 (kept)      ff      32,062      7,499 (590)  601 s (8.6)  margins within 0.006, droop +0.026
kept, and abstol=1e-10                         ff      31,805      7,505 (592)  582 s (4.9)  droop +0.026, no gain
kept, and reltol=2e-3                          ff      28,729      6,577 (270)  498 s (6.0)  droop 5.519 against 4.993
kept, and minbreak=60p                         ss      33,921      7,697 (721)  583 s (5.7)  as kept, the option changes nothing
                                                                                             after period 2
the same                                       ff      32,062      7,499 (590)  557 s (5.7)  as kept
=============================================  ======  ==========  ===========  ===========  ========================================

This deck starts its transient with the ``tran`` command, and an ``option`` command given
before ``resume`` does not reach such a transient. In a small RC deck the same option did take
effect on resume when the transient was started by ``run`` from a ``.tran`` line, as the release
bench does, and did not when it was started by ``tran``. The tolerances here are therefore set
with ``.option`` and hold for the whole run, the 10 ps window included. Within the window the
bound sets the step, so trtol did not change the timed edges.

The droop limits the tolerances. The worst droop at ff is on the L2 nodes c7n, r7n and r5n
about 0.3 ns after a ph3 rise. The node falls by 5 % of the swing in about 0.1 ns and the keeper
restores it over about 0.5 ns, so the peak rests on a few time points. With longer steps the
droop read 0.7 % of the swing higher at trtol=20 and 0.5 % higher at reltol=2e-3, against the
0.2 % allowed. At trtol=12 it moves by 0.026 %.

Result
------

The deck now bounds the step at 10 ps only from 0.3 ns before to 0.3 ns after period 2, and sets
trtol=12. At ss the run takes 33,921 Newton iterations and 7,697 time points against 38,562 and
9,320 for the committed deck, 12 % and 17 % fewer. The window saves 15 to 20 s of the first
11 ns, and at ff trtol=12 takes 10 % fewer iterations than the window alone.

The measured CPU did not follow the counts, because the CPU of an iteration changed with the
load by more than the cut. The signoff runs of both decks, old and new, ran at load 4 to 7.

================  ===========  ===========  ===========  ===========
Figure            ss old       ss new       ff old       ff new
================  ===========  ===========  ===========  ===========
errors            0            0            0            0
droop_pct         2.83941      2.83945      4.99345      5.01895
margin_ck_k1b_ps  57.826       57.804       66.474       66.474
margin_l1_ps      118.082      118.088      123.176      123.170
margin_l2_ps      75.361       75.361       80.198       80.198
margin_l3_ps      84.768       84.768       92.596       92.596
eval_l1_ps        105          105          65           65
eval_l2_ps        125          125          75           75
eval_l3_ps        165          165          85           85
precharge_l1_ps   115          115          65           65
precharge_l2_ps   165          175          95           95
precharge_l3_ps   185          185          95           95
CPU               565 s        555 s        583 s        563 s
================  ===========  ===========  ===========  ===========

These are the signoff runs of the decoder bench at ss and ff (2026-12-25, load 4 to 7 for the
old deck, 5 to 6 for the new). The old deck printed no ``cpu_s``, so its CPU was read from the
ngspice process within 1 s of its end.

The budget of 450 s a run is not met on this machine. The remaining cost is nearly all
transient time points, about 110 a period, set by the source breakpoints and by the droop's
need for short steps at the ph3 edges. The evaluate and precharge loops (13 s) are the largest
part of the checks, and their figures are not rows.

Smooth source edges and the Newton test (2026-12-25)
----------------------------------------------------

These trials ran on copies of the decks that signoff wrote, with signoff's own ngspice settings,
and each figure below comes from the run named in its row (decoder bench, 2026-12-25). The
machine was shared with other runs (load 4 to 11 on 8 cores). The committed deck, run the
same way, took 33,921 Newton iterations and 7,697 time points at ss (237.2 s) and 32,062 and
7,499 at ff (229.5 s), with exactly the figures of the CI run.

A tanh edge, written by the project's smooth-edge sources with the 10 to 90 % time and the
centre of the ramp that it replaces, sets no breakpoint. Every phase, data, force and enable
source was rewritten that way. On a deck of the sources alone, the half-swing crossings of ph1,
ph1b, ph2, ph3, ph3b, d7, d2, d1, d0, force, forceb and en matched the old sources within
0.001 ps over the whole run.

========================================  ======  ==========  ======  ====================================
Setting                                   Corner  Iterations  Points  Figures against the committed deck
========================================  ======  ==========  ======  ====================================
tanh sources, committed step settings     ss                          margin_ck_k1b_ps 58.957 against
(signoff sim, 144 s)                                                  57.804, eval_l1_ps 195 against 105
the same (signoff sim, 157 s)             ff                          droop_pct 49.95 against 5.02
tanh sources, trtol=7                     ff      35,373      5,003   droop_pct 49.89
tanh sources, 50 ps bound throughout,     ff      25,696      5,714   margin_ck_k1b_ps 61.71 against
no 10 ps window                                                       66.47, margin_l1_ps 118.27 against
                                                                      123.17, droop_pct 5.89
straight phases, tanh data, force and en  ss      33,318      7,534   margins within 0.07, droop +0.002
the same                                  ff      31,055      7,201   droop_pct 5.370 against 5.019
vntol=1e-4 (kept)                         ss      32,869      7,700   margins within 0.06, droop +0.020
the same                                  ff      31,197      7,503   margins within 0.03, droop +0.003
vntol=1e-3                                ss      32,219      7,690   droop_pct 3.037 against 2.839
the same                                  ff      30,550      7,411   margins within 0.09, droop +0.015
vntol=1e-4 and method=gear                ff      37,825      9,435   more points than the committed deck
vntol=1e-4 and trtol=15                   ff      29,836      7,084   droop_pct 5.418 against 5.019
========================================  ======  ==========  ======  ====================================

Without breakpoints the step outside the 10 ps window is bounded only at a fiftieth of the run
(4.6 ns), and the truncation error let the steps grow across the edges of the dynamic nodes.
The evaluate times read twice as long, and the droop read half the swing, which only a node in
mid transition can give, because a droop window counts only nodes above half swing. A 50 ps bound
held the edges, but ngspice ignores nostepsizelimit once a bound is given on the ``tran`` line,
so the 10 ps window is lost, and the margins moved by 5 ps without it. The tanh phases also moved
margin_ck_k1b_ps at ss by 1.15 ps inside the 10 ps window, where the step does not depend on the
edges. Their edge is steeper at the centre than the ramp of the same 10 to 90 % time, so it
passes the other levels at other times, and a buffer that switches away from half swing sees
it early or late. The phases therefore keep their straight ramps. With tanh data alone the
droop at ff still rose by 0.35 % of the swing for 3 % fewer iterations, so the data, force and
enable sources keep theirs as well.

The deck now sets ``.option vntol=1e-4``, the Newton test on node voltages, against the default
1e-6 V. It takes 3.1 % fewer iterations at ss and 2.7 % fewer at ff. At 1e-3 the cut was 5 %, but
the droop at ss rose by 0.197 % of the swing, next to the 0.2 % allowed.

======================  ===========  ===========  ===========  ===========
Figure                  ss old       ss new       ff old       ff new
======================  ===========  ===========  ===========  ===========
errors                  0            0            0            0
droop_pct               2.83945      2.85905      5.01895      5.02224
margin_ck_k1b_ps        57.804       57.855       66.474       66.496
margin_l1_ps            118.088      118.045      123.170      123.156
margin_l2_ps            75.361       75.391       80.198       80.201
margin_l3_ps            84.768       84.808       92.596       92.586
cpu_s                   258.6        198.8        250.9        189.9
cpu_s / reference       55.8         44.3         54.2         42.4
======================  ===========  ===========  ===========  ===========

The old figures are from the clean-clone CI run of the committed code (2026-12-25, all 8 cores
busy, reference 4.633 s a copy with 8 copies at once). The new ones are from ``signoff sim
signoff/mersteer.toml decoder --corner ss,ff --samples 0 -j 2`` (2026-12-25, load about 9,
reference 4.484 s a copy just before and 4.428 s just after). The evaluate and precharge times
are unchanged. The two runs took 509.5 s of CPU in the CI run and 388.7 s here, but the
committed deck took 466.7 s on this machine a few minutes earlier, so most of that difference
is load. The cut that the change makes is the 3 % in iterations. At the CI run's load that
would bring the two runs to about 495 s against the aim of 500 s. The new deck has not been run
in CI.
