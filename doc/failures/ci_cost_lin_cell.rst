Run cost of the lin and cell benches
====================================

CPU figures below come from ngspice's ``rusage all`` and the CPU time of the ngspice process,
on copies of the decks that signoff ran. The machine was shared by other runs (load 5 to 8 on
8 cores), so every figure reads high against a quiet core, old and new alike (2026-12-25).

Lin sweep restarted at every code
---------------------------------

The lin sweep cost 46 to 105 s of CPU, and its log held a gmin stepping note for every one of
the 256 codes (15,400 to 32,200 Newton iterations a sweep). Under the kit's HSPICE
compatibility (ngbehavior=hsa) ngspice's DC sweep runs the full operating point search at
every point, from the devices' junction guesses, instead of Newton from the point before. The
same four codes took 357 iterations with hsa and 122 without it. Setting ngbehavior in the
control block changes nothing by itself, because ngspice reads the variable only when it reads
a file.

The control block now clears ngbehavior and sources ``/dev/null``, after the kit has been read
under hsa, and the sweep continues from each code in about 9 iterations. The first code still
starts cold (about 190 iterations). Device bypass then halved the load time. Every current
matched the old sweep within 1e-10 A.

===================  ===========  ===========  ===========  ===========  =======  =======
Run                  DNL old      DNL new      INL old      INL new      CPU old  CPU new
===================  ===========  ===========  ===========  ===========  =======  =======
ss sample 1          0.0503556    0.0503554    0.2381828    0.2381828    82.6 s   6.4 s
ss sample 2          0.1038188    0.1038189    0.1944004    0.1944004    104.8 s  6.8 s
ss sample 3          0.0872986    0.0872987    0.1294554    0.1294554    103.4 s  5.2 s
tt sample 1          0.0440953    0.0440953    0.2035204    0.2035204    48.7 s   5.1 s
ff sample 1          0.0407066    0.0407065    0.1842212    0.1842212    46.1 s   6.6 s
===================  ===========  ===========  ===========  ===========  =======  =======

DNL and INL are in LSB. About 3 s of each new run is reading the kit and the netlist.

Step bound of the cell bench
----------------------------

The operating point through the 65 latches took only 37 iterations, because the .ic on every
p and n holds the drivers' outputs. Nearly all of the cost was the transient, whose 10 ps step
bound forced 2,351 time points over 22.2 ns. These were tried at ss without mismatch:

=============================  =======  ==========  =====================================
Setting                        CPU      t_sw        Outcome
=============================  =======  ==========  =====================================
10 ps bound (old)              151 s    0.33636 ns  reference
device bypass                  138 s    0.33629 ns  glitch 0.098 LSB against 0.0019
20 ps bound                    84 s     0.33730 ns  t_sw 0.9 ps late
40 ps bound                    63 s     0.34389 ns  t_sw 7.5 ps late
40 ps bound, trtol=2           72 s     0.33762 ns  t_sw 1.3 ps late
40 ps bound, trtol=1           78 s     0.33650 ns  kept
100 ps bound, trtol=1          66 s     0.33653 ns  no time point in the glitch windows
=============================  =======  ==========  =====================================

The timed gate crosses its level (common node plus threshold) near the top of its swing,
where it moves slowly, and a measure reads it by linear interpolation between time points.
Long steps there place the crossing late. With trtol=1 the steps stay short around each edge
while the quiet stretches take 40 ps steps, and the run needs about 1,060 time points.

=============  ==============  ===============  ==============  =============  =======  =======
Run            vc_min_v (V)    headroom_mv      t_sw_ns         glitch_lsb     CPU old  CPU new
               old / new       old / new        old / new       old / new
=============  ==============  ===============  ==============  =============  =======  =======
ss             0.74395 /       152.760 /        0.33636 /       0.0018665 /    126 s    71 s
               0.743944        152.760          0.33650         0.0018011
ff             1.24746 /       376.009 /        0.22588 /       0.0009733 /    155 s    93 s
               1.24771         376.009          0.22572         0.0010057
ss sample 1    0.738201 /      156.378 /        0.33930 /       0.0017376 /    142 s    82 s
               0.738232        156.378          0.33896         0.0017704
ss sample 2    0.728814 /      146.979 /        0.33651 /       0.0020913 /    133 s    78 s
               0.728803        146.979          0.33678         0.0020586
ss sample 3    0.739690 /      137.849 /        0.34298 /       0.0019657 /    148 s    83 s
               0.739687        137.849          0.34324         0.0019657
ss sample 4    0.741900 /      160.597 /        0.33502 /       0.0018986 /
               0.741901        160.597          0.33565         0.0018659
ss sample 5    0.738944 /      153.983 /        0.34387 /       0.0018333 /
               0.738941        153.983          0.34398         0.0018333
ss sample 6    0.725828 /      147.903 /        0.33030 /       0.0016754 /
               0.725882        147.903          0.33050         0.0016754
ss sample 7    0.737573 /      155.696 /        0.34245 /       0.0016707 /
               0.737573        155.696          0.34251         0.0016379
ss sample 8    0.739100 /      143.427 /        0.33654 /       0.0017018 /
               0.739103        143.427          0.33681         0.0017018
ss sample 9    0.728110 /      126.351 /        0.33358 /       0.0024186 /
               0.728114        126.351          0.33402         0.0025167
ss sample 10   0.739909 /      145.290 /        0.33081 /       0.0015017 /
               0.739908        145.290          0.33098         0.0015670
=============  ==============  ===============  ==============  =============  =======  =======

The largest changes are 0.25 mV in vc_min_v (ff), none in headroom_mv, 0.63 ps in t_sw_ns
(ss sample 4) and 1e-4 LSB in glitch_lsb (ss sample 9). CPU was measured on the runs listed
with a figure only, and at another time than the trials above, so the two tables differ in load.

Smooth L3 edges and a shorter span of trtol=1 (2026-12-25)
----------------------------------------------------------

These trials ran on copies of the decks that signoff wrote, with signoff's own ngspice settings,
and each figure below comes from the run named in its row (cell bench, 2026-12-25). Iterations
and time points come from ``rusage all``. The operating point took 37 iterations at ss and
272 at ff, where it needed dynamic gmin stepping, as did mismatch samples 4 to 7. Those five
runs cost more in every set of runs, the CI run's included.

=============================================  ========  ==========  ======  ===================================
Setting                                        Run       Iterations  Points  Figures against the committed deck
=============================================  ========  ==========  ======  ===================================
committed deck                                 ss        3,502       1,058   t_sw_ns 0.33650
the same                                       ff        3,679       1,052   t_sw_ns 0.22572
tanh edges for ck and for the L3 node          ss        3,392       1,008   t_sw_ns 0.33803
straight ck, tanh edges for the L3 node        ss        3,367       1,019   t_sw_ns 0.33674
and then trtol=1 only from 0.2 ns before to    ss        2,880       856     t_sw_ns 0.33653, vc_min_v +4 uV
0.8 ns after the two timed latch edges, 7
elsewhere (kept)
the same                                       ff        3,065       838     t_sw_ns 0.22578, glitch_lsb
                                                                             0.00094 against 0.00101
the same, 15 elsewhere                         ss        2,808       831     t_sw_ns 0.33655
the same                                       ff        3,019       825     glitch_lsb 0.00097
kept, and no step bound before 3.9 ns          ff        3,041       765     the same as kept
kept, with a 60 ps bound                       ss        2,483       717     no time point in two of the glitch
                                                                             windows, so the run failed
kept, and vntol=1e-4                           ss        2,848       856     the same as kept
kept, and each driver's latch set by .ic       ss        2,801       851     t_sw_ns 0.33660, glitch_lsb
(kept)                                                                       0.00183 against 0.00180
the same                                       ff        3,065       838     the same as without the .ic
the same                                       sample 4  3,027       847     3,241 iterations without the .ic
the same                                       sample 6  3,133       847     3,235 iterations without the .ic
=============================================  ========  ==========  ======  ===================================

The tanh ck moved t_sw_ns by 1.5 ps, more than the 1 ps allowed. The edge is steeper at its
centre than the ramp of the same 10 to 90 % time, so it passes the levels below half swing
later, and the delay is timed from ck at half swing. ck therefore keeps its straight ramps. The
tanh edges of the L3 node saved 4 % of the iterations with every figure in place, and they are
kept.

trtol=1 was set for the whole run only for the timed gate, which crosses its level within
0.5 ns of the two timed latch edges. The bench now holds it there alone, with the default of 7
elsewhere, and switches it with ``option`` on each resume of the run that ``.tran`` starts.
The 40 ps bound stays, because the glitch figure averages each held level over 100 ps. A trtol
of 15 elsewhere, a free step in the first 3.9 ns, which nothing reads, and vntol=1e-4 each
saved 1 to 2.5 % more of the iterations, too little to tell from the spread of the CPU figures,
and were not kept.

The .ic held each driver's outputs p and n but not its set-reset latch, which the outputs do
not feed back to. The operating point left the latch halfway at ss (q at 0.71 V and qb at
0.69 V), where the gate drivers pull p up from its start state until the first latch edge. The
bench now sets q to 0 and qb to vdd as well. That saved 3 % of the iterations at ss and in
sample 6 and 7 % in sample 4. Samples 4 to 7 and ff still need gmin stepping.

=============  ===============  ===============  ===============  =================  ============  ===========
Run            vc_min_v         headroom_mv      t_sw_ns          glitch_lsb         cpu_s         Reference
               old / new        old / new        old / new        old / new          old / new     copies
                                                                                                   old / new
=============  ===============  ===============  ===============  =================  ============  ===========
ss             0.743944 /       152.760 /        0.33650 /        0.00180105 /       64.0 / 45.2   13.8 / 9.8
               0.743948         152.760          0.33660          0.00183382
ff             1.24771 /        376.009 /        0.22572 /        0.00100571 /       81.9 / 78.6   17.7 / 17.0
               1.24770          376.009          0.22578          0.00094083
ss sample 1    0.738232 /       156.378 /        0.33896 /        0.00177043 /       65.2 / 51.6   14.1 / 11.5
               0.738214         156.378          0.33946          0.00160653
ss sample 2    0.728803 /       146.979 /        0.33678 /        0.00205862 /       61.6 / 48.1   13.3 / 10.7
               0.728813         146.979          0.33691          0.00205865
ss sample 3    0.739687 /       137.849 /        0.34324 /        0.00196570 /       63.5 / 49.5   13.7 / 11.0
               0.739686         137.849          0.34280          0.00193297
ss sample 4    0.741901 /       160.597 /        0.33565 /        0.00186586 /       89.8 / 66.4   19.4 / 14.8
               0.741897         160.597          0.33558          0.00189860
ss sample 5    0.738941 /       153.983 /        0.34398 /        0.00183328 /       82.8 / 68.1   17.9 / 15.2
               0.738942         153.983          0.34378          0.00183328
ss sample 6    0.725882 /       147.903 /        0.33050 /        0.00167536 /       88.5 / 84.0   19.1 / 18.7
               0.725896         147.903          0.33031          0.00170821
ss sample 7    0.737573 /       155.696 /        0.34251 /        0.00163789 /       86.7 / 67.8   18.7 / 15.1
               0.737570         155.696          0.34219          0.00167065
ss sample 8    0.739103 /       143.427 /        0.33681 /        0.00170183 /       69.4 / 55.0   15.0 / 12.3
               0.739097         143.427          0.33667          0.00166913
ss sample 9    0.728114 /       126.351 /        0.33402 /        0.00251669 /       69.7 / 52.0   15.0 / 11.6
               0.728109         126.351          0.33408          0.00205917
ss sample 10   0.739908 /       145.290 /        0.33098 /        0.00156701 /       65.3 / 49.2   14.1 / 11.0
               0.739907         145.290          0.33110          0.00120792
=============  ===============  ===============  ===============  =================  ============  ===========

The old figures are from the clean-clone CI run of the committed code (2026-12-25, all 8 cores
busy, reference 4.633 s a copy with 8 copies at once). The new ones are from ``signoff sim
signoff/mersteer.toml cell --corner ss --samples 10 -j 3`` (reference 4.475 s a copy before and
4.485 s after) and ``--corner ss,ff --samples 0 -j 2`` (reference 4.485 s before and 4.612 s
after), 2026-12-25, with the machine shared with other runs at load 3 to 10. The last column
is cpu_s divided by the reference taken after the run. The largest changes are 0.02 mV in
vc_min_v (sample 1), none in headroom_mv, 0.50 ps in t_sw_ns (sample 1) and 0.00046 LSB in
glitch_lsb (sample 9). The nominal ss run of the sample set gave the same figures as the
nominal run above, in 47.0 s.

The twelve runs took 888.4 s of CPU in the CI run and 715.5 s here, against the aim of 600 s.
The iterations fell by 20 % at ss and 17 % at ff, while the CPU of an iteration varied with the
load by more than that between the sets of runs.
