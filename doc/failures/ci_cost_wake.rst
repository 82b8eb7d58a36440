Run cost of the wake bench
==========================

The wake bench runs the bias and the extracted array (728 MOS) from the rise of en for 100 ns,
with every cell on, and reads the settling of vbn and of the array current against their values
at 100 ns. CI runs it five times: at ss and ff in the macro's configuration and at tt, ss and ff
in the array's own. Its ``tran 20p 100n`` gives no largest step, so ngspice bounds the step at
the 20 ps print step. At ss the old deck took 5,098 time points and 11,620 Newton iterations,
against about 2.5 s of reading the kit and the netlist (wake bench, ss, 2026-12-25). The bias
settles over about 20 ns and the rest of the run is flat, so nearly all of those points are
spent where nothing moves.

CPU figures are the ngspice process's own (``cpu_s``), and counts come from ``rusage all`` on
copies of the decks that signoff wrote, with signoff's own ngspice settings. The reference CPU
is that of one copy of the frozen reference deck (``python3 -m mersteer.reference --copies 3``),
taken just before the runs it is quoted with. The machine was shared with other runs (load 5 to
11 on 8 cores).

Settings tried
--------------

Each setting was tried on a copy of the old deck (2026-12-25). Times are in ns and the
overshoot in % of the settled current.

===========================  ======  ======  ==========  ==========  ===========  ===========
Setting                      Corner  Points  Iterations  t_vbn_ns    t_settle_ns  overshoot
===========================  ======  ======  ==========  ==========  ===========  ===========
old deck, 20 ps bound        ss      5,098   11,620      16.2975     16.8042      0.0027225
200 ps bound (kept)          ss      745     2,379       16.2919     16.7971      0.0027739
the same                     tt      739     2,342       18.4554     18.8545      0
the same                     ff      747     1,995       20.5210     20.6205      0.0004071
500 ps bound                 ss      474     1,569       16.2532     16.7532      0.0030050
the same                     tt      458     1,508       18.4379     18.8343      0.0000765
the same                     ff      477     1,421       20.4974     20.6053      0
1 ns bound                   ss      386     1,226       16.1543     16.6524      0.0041094
200 ps bound, tanh en        ss      745     2,003       16.2906     16.7959      0.0027482
the same                     ff      750     2,009       20.5203     20.6333      0.0000509
===========================  ======  ======  ==========  ==========  ===========  ===========

With a 1 ns bound no time point fell between 1 and 1.9 ns, where idd_off_ua is averaged, so
its measure failed, and a failed measure voids the run. The 500 ps bound moved t_vbn_ns by 0.045 ns at ss, about ten
times as far as the 200 ps bound, for about a third fewer iterations.

A tanh edge for en, centred at 2.05 ns with the 100 ps ramp's 10 to 90 % time, is 0.43 mV
above ground at 1.9 ns. It moved idd_off_ua at ss from 0.000947652 to 0.00067231 (29 %) and at
ff from 0.977564 to 0.977177. The straight ramp adds only its two corners to the run, so en keeps
it.

Result
------

The deck now runs ``tran 20p 100n 0 200p``: the print step is unchanged and the step is bounded
at 200 ps. reltol stays at 1e-5, which holds the step short through the start-up.

=============  ==================  ==================  ===================  ==============  =============
Run            t_vbn_ns            t_settle_ns         overshoot_pct        cpu_s           Reference
               old / new           old / new           old / new            old / new       copies
                                                                                            old / new
=============  ==================  ==================  ===================  ==============  =============
array, tt      18.457 / 18.4554    18.8563 / 18.8545   0 / 0                63.0 / 9.1      13.6 / 2.0
array, ss      16.2975 / 16.2919   16.8042 / 16.7971   0.0027225 /          63.0 / 11.5     13.6 / 2.6
                                                       0.0027739
array, ff      20.5226 / 20.521    20.6298 / 20.6205   0 / 0.000407124      59.5 / 10.3     12.8 / 2.3
macro, ss      16.2975 / 16.2919   16.8042 / 16.7971   0.0027225 /          71.0 / 8.5      15.3 / 1.9
                                                       0.0027739
macro, ff      20.5226 / 20.521    20.6298 / 20.6205   0 / 0.000407124      51.2 / 7.3      11.1 / 1.6
=============  ==================  ==================  ===================  ==============  =============

The old figures are from the clean-clone CI run of the committed code (2026-12-25, all 8 cores
busy, reference 4.633 s a copy with 8 copies at once), and the new ones from ``signoff sim`` of
the wake bench in each configuration at its corners (2026-12-25, one run at a time beside two
decoder runs, reference 4.484 s a copy taken just before). The last column is cpu_s divided by
the reference. The five runs took 307.7 s of CPU in the CI run and 46.7 s in the new ones.
idd_off_ua and vbn_final_v are unchanged within 1e-7 µA and 1e-5 V. The largest change is 0.009
ns in t_settle_ns at ff, against the 0.5 ns allowed for a wake-up time.
