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
