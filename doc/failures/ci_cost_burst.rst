Run cost of the burst bench
===========================

The burst bench simulates the whole macro (3,572 MOS, extracted array) for about 343 ns: the
wake-up from power-down with 0xFF applied, the 0xFF and 0x00 holds of 8 periods, the 64-code
pattern and the closing 0xFF hold. The CI budget allows 700 s of CPU for its transient at each
corner. The bench has not been brought within it. The sections below give what the run costs,
what each setting did to the cost and to the figures, and the one change that was kept.

CPU figures are the CPU time of the ngspice process (``cpu_s`` of the burst command, or the
user and system time of the process for copies of the deck run by hand). The machine was
shared by 6 to 10 other runs on its 8 cores (load 4 to 9), so every figure reads high against
a quiet core, old and new alike (2026-12-25).

Where the time goes
-------------------

The committed bench gave these figures (burst bench, 2026-12-25):

======  =======  ======  ===========  ==========  =========  ========  =============
Corner  cpu_s    Points  code_errors  settle_lsb  t_wake_ns  power_mw  model_rms_lsb
======  =======  ======  ===========  ==========  =========  ========  =============
tt      1,878    14,783  0            0.0143      45.199     12.748    0.0052
ss      1,789    14,193  0            0.0160      45.519     10.864    0.0056
ff      2,293    15,016  0            0.0157      45.602     14.874    0.0052
======  =======  ======  ===========  ==========  =========  ========  =============

model_max_lsb was 0.0148, 0.0114 and 0.0150, and model_periods_rms_lsb 2.3014, 1.9235 and
1.6633, at tt, ss and ff.

At ff the transient left too little of the bench's 40 minutes for the model's fit, and the run
was stopped by its time-out. The ff figures were read from the same record afterwards with
``python3 -m mersteer.burst --record``, which ran the fit (170 s).

In the trials below each time point took 4.2 to 4.4 Newton iterations, and the device load
was about two thirds of the analysis time and the factorization about a fifth. The points are
spread evenly over the run:

===============================  ========  ===========  ===================
Stretch, tt                      Periods   Points       Points a period
===============================  ========  ===========  ===================
Wake-up with 0xFF                20        2,799        140
Zero hold                        8         1,093        137
Pattern                          64        9,203        144
Closing hold                     8         1,128        141
===============================  ========  ===========  ===================

The holds cost as much a period as the pattern, so the step is set by the clock and not by the
codes. Every period carries 12 corners of the phase sources and, at each launch, 2 corners of
every data source that changes. After a corner ngspice cuts the step to a tenth of the previous
step or of the gap to the next corner, and then at most doubles it from one step to the next,
so each corner costs 5 to 6 short steps before the 40 ps bound is reached again.

Settings tried
--------------

All trials ran at tt, on copies of the deck that signoff wrote, and were read with the model
parameters of the tt fit. The short trials stopped at 125 ns, which covers the wake-up, the zero
hold and the first 6 samples of the pattern, and were compared sample by sample with the
committed record. In this table, loose means unbounded at trtol=40, and the pattern starts
at 95 ns, the launch of the last zero code.

=========================================  ========  ========  =========================================
Setting                                    Span      CPU       Outcome
=========================================  ========  ========  =========================================
committed: 40 ps bound, trtol=7            343 ns    1,878 s   reference, 14,783 points
device bypass, loose before the pattern    343 ns    1,472 s   11,480 points; settle 0.1676 LSB,
and after it                                                   t_wake 45.842 ns, model_rms 0.0254 LSB;
                                                               rejected
loose before the pattern, then the         125 ns    603 s     2,139 points before 95 ns against 3,890,
committed settings                                             samples within 0.005 LSB, t_wake 0.30 ns
                                                               late; rejected
as above, then unbounded at trtol=7        125 ns    542 s     801 points from 95 to 125 ns against
                                                               1,180, 61 s less; pattern samples within
                                                               0.0067 LSB, zero level 0.0025 LSB
as above, but an 80 ps bound at trtol=7    125 ns    534 s     900 points from 95 to 125 ns against
in the pattern                                                 1,180, 70 s less; pattern samples within
                                                               0.0024 LSB, zero level 0.0015 LSB
committed settings, but unbounded at       343 ns    2,084 s   12,637 points, but 1,688 rejected;
trtol=7 from 95 ns to the last pattern                         settle 0.0163 LSB, t_wake 45.199 ns, power
sample                                                         12.747 mW, model_rms 0.0062 LSB; rejected
80 ps bound throughout                     343 ns    >1,800 s  stopped unfinished after 1,800 s
stop 0.5 ns after the last sample          343 ns    -1.5 %    figures exactly the same; kept
=========================================  ========  ========  =========================================

Device bypass changed the operating point of the powered-down macro. Without it, vddd draws
141 uA at tt before en rises. With it, 24 of the 65 switch drivers start with their set-reset
latch (nodes g and h) and their switch gates in the opposite state, and vddd draws 3 nA. Those
latches are not put in a defined state while en is low, so the operating point can land on
either solution. With bypass the wake-up samples then moved by up to 0.20 LSB, the zero-hold
level by 0.10 LSB and the pattern samples by up to 0.09 LSB, so bypass must not be used in
this bench.

The loose truncation error before the pattern nearly halved the points there, but each point
took about 4.4 Newton iterations and some were rejected, so the CPU of that stretch fell by only
about 10 %, against an estimate of 490 s for it in the committed run. It also moved t_wake by
0.30 ns, most of the 0.5 ns that a change may move it.

An unbounded step in the pattern looked cheaper over its first 30 ns, but over the whole
pattern it took 1,688 rejected points and cost more than the 40 ps bound, on a machine less
loaded (load 2 to 5) than for the committed run. Its figures stayed within the limits for a
change. A bound of 80 ps throughout had used 1,800 s when it was stopped.

Kept change
-----------

The run now stops 0.5 ns after the last settled sample (343.18 ns) instead of 3 periods after
the last launch (348.33 ns). No figure reads the record after the last sample. ngspice takes
the same steps up to that point, because its first step and its step bound follow the 40 ps
step and the first corner of the phase sources, not the stop time. The committed records cut
at 343.18 ns give exactly the committed figures at every corner, and 217 of the 14,783 points at
tt (212 of 15,016 at ff) fall after the cut.

======  ================  ================  ================  ================  ================
Corner  code_errors       settle_lsb        t_wake_ns         power_mw          model_rms_lsb
        old / new         old / new         old / new         old / new         old / new
======  ================  ================  ================  ================  ================
tt      0 / 0             0.0143 / 0.0143   45.199 / 45.199   12.748 / 12.748   0.0052 / 0.0052
ss      0 / 0             0.0160 / 0.0160   45.519 / 45.519   10.864 / 10.864   0.0056 / 0.0056
ff      0 / 0             0.0157 / 0.0157   45.602 / 45.602   14.874 / 14.874   0.0052 / 0.0052
======  ================  ================  ================  ================  ================

The new figures above are analyses of the committed records cut at the new stop. model_max_lsb
and model_periods_rms_lsb are unchanged as well. The bench has not yet been rerun with the
shorter stop.

Smooth edges, an 80 ps bound and shorter holds (2026-12-25)
------------------------------------------------------------

The bench now drives the phases, the data bits and en from tanh edges (``mersteer/edges.py``)
through the same 50 Ω resistors. Each edge matches the 10 to 90 % time and the centre of the
straight ramp it replaces: 50 ps for the phases and 100 ps for the data and en. A phase rises at
its old centre and falls T/3 less the 100 ps gap later, exactly as the old pulse() source did
(its flat top of 0.961 ns plus one ramp). Smooth edges set no breakpoints, so ngspice no longer
cuts its step at the 12 corners of every period.

The holds were cut from 8 periods to 3. The baseline records of the CI run show how far each
hold sample sits from the settled level after the full-scale step into it, in LSB, for the
first four samples of each hold:

======  ==============================  ==============================  ==============================
Corner  0xFF after the release          0x00 hold                       Closing 0xFF hold
======  ==============================  ==============================  ==============================
tt      0.0055, 0.0046, 0.0017, 0.0005  0.0192, 0.0058, 0.0017, 0.0005  0.0051, 0.0044, 0.0016, 0.0005
ss      0.0103, 0.0077, 0.0020, 0.0004  0.0163, 0.0021, 0.0000, 0.0000  0.0103, 0.0076, 0.0020, 0.0004
ff      0.0059, 0.0057, 0.0022, 0.0007  0.0203, 0.0062, 0.0018, 0.0005  0.0055, 0.0056, 0.0021, 0.0007
======  ==============================  ==============================  ==============================

The third sample is within 0.0022 LSB of the settled level at every corner, well inside the
0.01 LSB that settle_lsb may move, so the zero level and the full level are read from the third
sample of 3-period holds. The wake-up enters the 0.5 LSB band in the first period after the
release, and every later sample of the old 8-period hold stayed within 0.011 LSB of the level, so
3 periods past the release keep the entry and two samples that confirm it. The four forced
periods before ready that code_errors checks all lie ahead of the release and are unchanged. The
burst is now 85 periods (293.2 ns) instead of 100 (343.2 ns). The model benches (tone, sfdr)
still play 8 periods of wake-up past the release, so their codes are unchanged.

Trials
~~~~~~

The trials ran the new stimulus and holds at tt on copies of the decks that the burst command
writes, on the headers and netlists of the CI baseline run, and were read with
``python3 -m mersteer.burst --record`` and the parameters of that run's tt fit. The machine
carried the other engineers' runs (load 5 to 8 on 8 cores) and three runs of these trials at a
time. The frozen reference deck took 4.453 s a copy (three copies at once) when the first round
began.

=====================================  ======  =======  ======  ==========  =========  ========  =============  ==========
Setting (tt)                           Points  CPU      /ref    settle_lsb  t_wake_ns  power_mw  model_rms_lsb  Outcome
=====================================  ======  =======  ======  ==========  =========  ========  =============  ==========
Baseline (pulse, 40 ps, 100 periods)   14,567  1,173 s  253     0.0143      45.199     12.748    0.0052         reference
Smooth, 40 ps bound                    8,330   760 s    171     0.0127      45.203     12.741    0.0052         superseded
Smooth, 80 ps bound                    5,469   642 s    144     0.0114      45.596     12.741    0.0048         kept
Smooth, 160 ps bound                   4,102   621 s    140     0.0169      42.321     12.744    0.0068         rejected
Smooth, 80 ps, trtol=1 from 44 to      5,564   633 s    142     0.0126      45.581     12.739    0.0049         not kept
53 ns
=====================================  ======  =======  ======  ==========  =========  ========  =============  ==========

The baseline CPU is that of the CI run (every core busy, reference 4.633 s). The smooth edges
and the shorter holds under the old 40 ps bound cut the points by 43 %, of which the holds
remove 15 % of the periods. The figures moved by at most 0.0016 LSB, 4 ps and 0.05 %.

The output overshoots the settled full scale by about 0.5 LSB some 0.2 ns after it enters the
band, so the entry that t_wake_ns reads depends on whether that peak crosses the band. Under the
80 ps bound one point of the peak reads 0.7 LSB, the output leaves the band and enters it again
0.4 ns later. The wake-up then reads 45.596 ns at tt, 0.397 ns later than the baseline and
within the 0.5 ns that a change may move it. The baseline itself reads the later entry at ff, where the
peak reaches 0.7 LSB. A 160 ps bound moved the wake-up by 2.9 ns and was rejected. One run
cannot hold 40 ps through the wake-up and 80 ps after it, because ngspice takes its bound from
the tran line (or a fiftieth of the run under nostepsizelimit). A truncation tolerance of 1 from
44 to 53 ns, which ngspice does reread on a resume, did not bring the peak back under the band
and saved nothing.

With the behavioural sources the operating point of the powered-down macro no longer converged
by plain Newton. ngspice fell back to gmin and then source stepping at tt and ss, and to gmin
stepping at ff. At tt that took 3,493 iterations (43.5 s of analysis against 1.1 s and 62
iterations with the old sources), and it landed with the set-reset latches of the drivers near
mid-rail, so vddd drew 1.53 mA at time zero against 141 µA. The figures of that run are in the
last table below. The bench now first solves the operating point with every logic source held
at its level at time zero (a separate ngspice run of about 9 s that parses the kit again), and
the transient starts Newton from those node voltages with ``.nodeset``. Its operating point then
converges in 7 iterations, and the supply currents at time zero are exactly the baseline's at
every corner.

Old and new figures
~~~~~~~~~~~~~~~~~~~

The new figures come from ``signoff sim signoff/mersteer.toml burst --corner tt,ss,ff -j 3``
on the committed code (2026-12-25, three runs at once, load 2 to 5 with the other engineers'
runs). The frozen reference deck took 5.371 s and 5.077 s a copy (three copies at once) in two
readings just after the runs, and the CPU is divided by their mean, 5.224 s. The old figures are
those of the CI baseline run of the previous commit (every core busy, reference 4.633 s).
model_rms_lsb is computed with ``mersteer/fit.py`` as it stands in this clone, in both runs, and
another change to the fit may move it. The new cpu_s includes the run of the operating point.

======  ===========  ============  ==============  ===============  ==============  ========================  ========================
Corner  code_errors  settle_lsb    t_wake_ns       power_mw         model_rms_lsb   cpu_s transient + fit     CPU / reference
        old / new    old / new     old / new       old / new        old / new       old / new                 old / new
======  ===========  ============  ==============  ===============  ==============  ========================  ========================
tt      0 / 0        0.0143 /      45.199 /        12.748 /         0.0052 /        1,173 + 79 /              270 / 114
                     0.0122        45.576          12.739           0.0049          533 + 65
ss      0 / 0        0.0160 /      45.519 /        10.864 /         0.0056 /        1,093 + 70 /              251 / 119
                     0.0142        45.494          10.863           0.0057          560 + 59
ff      0 / 0        0.0157 /      45.602 /        14.874 /         0.0053 /        1,139 + 75 /              262 / 123
                     0.0152        45.624          14.899           0.0058          578 + 63
======  ===========  ============  ==============  ===============  ==============  ========================  ========================

The largest changes are 0.0021 LSB in settle_lsb (tt), 0.377 ns in t_wake_ns (tt), 0.17 % in
power_mw (ff) and 0.0005 LSB in model_rms_lsb (ff), all within the bounds for a change. The
three corners now cost 1,857 s of CPU with their fits against 3,629 s, 49 % less, or 356
against 783 reference copies. The aim of about 1,800 s is nearly reached on this reading. The
transients took 5,437 to 5,903 points against 13,991 to 14,805. The fits (59 to 65 s) are now a
ninth of the bench.

The run before the operating point was held, on the same stimulus and bound, read these
figures (same command, reference 4.475 s a copy before it):

======  ==========  =========  ========  =============  ================
Corner  settle_lsb  t_wake_ns  power_mw  model_rms_lsb  cpu_s + fit
======  ==========  =========  ========  =============  ================
tt      0.0114      45.596     12.741    0.0048         644 + 68
ss      0.0144      45.479     10.864    0.0056         675 + 63
ff      0.0152      45.632     14.901    0.0058         614 + 67
======  ==========  =========  ========  =============  ================

code_errors was 0 at every corner. The three corners cost 2,131 s. Op-only copies of the tt deck took 52 s of CPU with the
behavioural sources, against 9.5 s for the held run plus 14.7 s for the run that starts from it,
so the held operating point saves about 28 s a corner at tt and ss. The rest of the difference
is most likely the lighter load of the second run (load 2 to 5 against 5 to 8), which was not
separated.

Truncation tolerance of 14 (2026-12-26)
---------------------------------------

The bench now runs its transient at a truncation tolerance of 14 (``.option trtol=14``) in place
of the ngspice default of 7, under the same 80 ps bound. At the end of ``burst.log`` the deck
also prints its Newton iterations and its accepted and rejected time points (``rusage traniter
accept rejected``). Compare two runs by these counts first, because they do not depend on the
load of the machine.

Iterations by stretch
~~~~~~~~~~~~~~~~~~~~~

A copy of the committed tt deck was stopped at the edge of each stretch and printed ``rusage
all`` at every stop. Stopping and resuming moves the steps slightly (5,698 accepted points
against 5,437 in the uninterrupted run), so use this split for its proportions only.

=============================  =======  ==========  ========  ========  ===================
Stretch, tt                    Periods  Iterations  Accepted  Rejected  Iterations a point
=============================  =======  ==========  ========  ========  ===================
Before the phases, 0 to 5 ns   1.5      224         72        6         3.1
Wake-up, 5 to 45 ns            12       4,698       764       214       6.1
Full-scale hold, 45 to 55 ns   3        1,200       196       57        6.1
Zero hold, 55 to 65 ns         3        1,086       195       53        5.6
Pattern, 65 to 283 ns          65.4     26,459      4,255     1,282     6.2
Closing hold, 283 ns to end    3        1,205       206       62        5.9
Whole run                      88       34,890      5,698     1,674     6.1
=============================  =======  ==========  ========  ========  ===================

Iterations a point include those spent on rejected points. Once the phases run, every attempt
takes about 4.7 iterations and nearly one attempt in four is rejected, in the holds as in the
pattern. Of the 5,698 steps, 1,697 sat at the 80 ps bound, 3,187 lay between 20 and 60 ps and
220 were shorter. The short steps follow the rises of the phases, where the latches and the clock buffers switch and
the truncation error sets the step. With ``itl4=30`` in place of 10 the counts up to 65 ns
changed by one point, so the rejections come from the truncation error and not from Newton
solutions that failed to converge.

Trials at tt
~~~~~~~~~~~~

The trials ran at tt on copies of the tt deck that the committed burst command wrote under
signoff (2026-12-26), each with one thread and at most three at once, load 3.5 to 9 on 8 cores.
They were stopped and resumed as above and read with ``python3 -m mersteer.burst --record`` and
the parameters of one tt fit, so the committed row differs slightly from the uninterrupted run
in the last table. CPU is the user time of the ngspice process. The two rows that
stop at 65 ns give their counts against the committed deck's counts up to 65 ns (7,226
iterations, 1,237 accepted and 330 rejected points).

==========================================  ==========  ========  ========  =====  ==========  =========  ========  =============  ===========
Setting, tt                                 Iterations  Accepted  Rejected  CPU    settle_lsb  t_wake_ns  power_mw  model_rms_lsb  Outcome
==========================================  ==========  ========  ========  =====  ==========  =========  ========  =============  ===========
Committed, trtol=7                          34,890      5,698     1,674     628 s  0.0121      45.603     12.740    0.0050         reference
bypass=1 in the deck                        34,493      5,619     1,647     528 s  0.0404      45.416     12.742    0.0148         rejected
bypass=1 set on a resume after 10 ps        34,890      5,698     1,674     622 s  0.0121      45.603     12.740    0.0050         not applied
abstol=1e-10, up to 65 ns                   7,390       1,252     357       \-     \-          \-         \-        \-             not kept
itl4=30, up to 65 ns                        7,217       1,236     329       \-     \-          \-         \-        \-             not kept
trtol=10                                    29,895      4,869     1,116     523 s  0.0127      45.717     12.732    0.0050         not kept
trtol=14                                    25,425      4,244     619       445 s  0.0124      45.699     12.723    0.0046         kept
trtol=20                                    23,122      3,918     317       402 s  0.0142      45.705     12.720    0.0055         not kept
==========================================  ==========  ========  ========  =====  ==========  =========  ========  =============  ===========

Device bypass set in the deck left the operating point as it was (the supply currents at time
zero matched to five digits), now that the transient starts from the held operating point. It
cut the load time of an iteration by about a fifth, but it moved settle_lsb by 0.028 LSB and
model_rms_lsb by 0.010 LSB, so it must not be used in this bench.

Bypass set between a stop and a resume gave exactly the committed counts, so ngspice-45 does
not take bypass up on a resume. trtol and the step bound are different: on a small RC deck driven
by a 1 GHz sine, trtol set to 1, 7 or 100 on a resume at 10 ns gave 258, 165 and 103 points over
20 ns, and setting or clearing ``nostepsizelimit`` there changed the points as well (2026-12-26).
A resume without ``delete all`` stops again at once and ends the run at the old stop, which looks
like an option that was not applied.

A larger abstol took more iterations, and a larger itl4 changed nothing. A larger truncation
tolerance cut the rejected points most and the accepted points by up to a third. trtol=14 was
kept rather than 20 because at 20 settle_lsb and model_rms_lsb began to move (0.0021 and 0.0005
LSB at tt), while at 14 no figure of the trial moved by more than 0.0004 LSB, 0.1 ns or 0.14 %.
The settled samples lie away from the clock edges. In the new tt run below every one of the 64
pattern samples falls within a step of the full 80 ps, against 43 of 64 in the old run.

Sign-off runs
~~~~~~~~~~~~~

The figures come from ``signoff sim signoff/mersteer.toml burst`` with ``--corner`` and ``-j``,
old on a checkout of the previous commit and new on this commit, with one thread a run and three
runs at once. ff old and new ran together with ss new (2026-12-26, load 3.4 to 5.7 on 8 cores),
and tt old and new together with ss old (load 4.1 to 5.2). The old deck had the same ``rusage``
line added, which prints counts and does not change the run. The counts of the runs without that
line (ss new, ff old and ff new) come from their saved decks rerun alone with it, which gave
records identical to those of the sign-off runs, point for point. A first run of the committed
code at all three corners was stopped by the kernel's out-of-memory killer while other runs
held most of the 24 GB, because each burst transient holds about 2.4 GB.

======  ===========  ===============  ===============  ===============  ===============  ===============  =============  ===========  =====================
Corner  code_errors  settle_lsb       t_wake_ns        power_mw         model_rms_lsb    Iterations       Accepted       Rejected     cpu_s transient + fit
        old / new    old / new        old / new        old / new        old / new        old / new        old / new      old / new    old / new
======  ===========  ===============  ===============  ===============  ===============  ===============  =============  ===========  =====================
tt      0 / 0        0.0122 / 0.0111  45.576 / 45.664  12.739 / 12.721  0.0050 / 0.0047  33,337 / 24,756  5,437 / 4,144  1,510 / 536  557 + 69 / 433 + 66
ss      0 / 0        0.0142 / 0.0140  45.494 / 45.508  10.863 / 10.855  0.0284 / 0.0276  34,938 / 25,547  5,495 / 4,136  1,739 / 630  578 + 62 / 442 + 59
ff      0 / 0        0.0152 / 0.0159  45.624 / 45.670  14.899 / 14.899  0.0059 / 0.0057  36,175 / 24,760  5,903 / 4,169  1,841 / 617  608 + 57 / 438 + 67
======  ===========  ===============  ===============  ===============  ===============  ===============  =============  ===========  =====================

The largest changes are 0.0011 LSB in settle_lsb (tt), 0.088 ns in t_wake_ns (tt), 0.14 % in
power_mw (tt) and 0.0008 LSB in model_rms_lsb (ss), all within the bounds for a change (0.01 LSB,
0.5 ns, 0.5 % and 0.002 LSB), and code_errors stays 0. The three corners cost 1,505 s of CPU with
their fits against 1,931 s, 22 % less. The transients took 75,063 iterations against 104,450,
26 to 32 % fewer at each corner, and 24 to 29 % fewer accepted points. The aim of about 1,800 s
is met on this reading. The frozen reference deck took 4.795 s a copy (three copies at once)
just after the runs, when the load had fallen to 1 to 2, so it reads low against the runs.

model_rms_lsb at ss reads 0.028 in both of these runs, against 0.0057 in the earlier table of
this note. The fit has changed since that run, and the cause was not looked into. Power reads
0.06 to 0.16 % lower at tt with every larger tolerance tried, 0.07 % lower at ss and the same at
ff.
