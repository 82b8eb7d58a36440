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
