Run cost of the model's block runs and the tone bench
=====================================================

CPU figures below are the CPU time of each ngspice process, read from /proc at the end of the
run by ``mersteer/cpu.py``, with 6 to 10 other runs sharing the 8 cores, so they read high
against a quiet core, old and new alike (2026-12-25).

Static sweep of the fit
-----------------------

The fit's static sweep turns the 65 cells on one at a time. Like the lin sweep it ran a full
operating point search at every step under the kit's HSPICE compatibility, 18,808 Newton
iterations and about 44 s for 66 steps at tt. It now clears the compatibility after the kit is
read, as the lin bench does, and takes 1,356 iterations and 5 to 11 s. Every cell current
matched the old sweep within 1.1e-9 A at tt, ss and ff.

Transient of the fit
--------------------

The transient of 9 latch edges is the rest of a sfdr run, 77 to 81 s of CPU at tt, ss and ff
(4,000 to 4,250 Newton iterations over about 1,100 time points). It was left as it was, because
every cheaper setting moved the fitted terms:

===================================  ===========  ==============================================
Setting, tt                          Iterations   Outcome
===================================  ===========  ==============================================
40 ps bound (kept)                   4,251        reference
60 ps bound                          3,844        ring damping 1.1 %, glitch_in 0.07 fC
80 ps bound                          3,654        within 1.5 % at tt and ff, but the ss fit fell
                                                  into another minimum (delay 0.18 to 0.55 ns)
first period left out, held edge     3,863        clock_n_fc went from -0.08 to -0.26 fC, since
first                                             the start still settles under the held edge
===================================  ===========  ==============================================

Two more were tried on the transient before it held the clock buffer (3,797 iterations): device
bypass kept the iterations and cut the load time by about 12 %, but clock_n_fc went from -0.07
to -0.38 fC, and gear integration took 4,139 iterations.

With the faster static sweep alone, the fitted terms at tt and ff are the old ones to four
digits. At ss the record of the transient moved by at most 4 nA (about 3e-4 LSB) against the
old run, and the fit, whose terms trade off against each other there, settled in a neighbouring
minimum: delay 0.181 to 0.220 ns, tau 0.040 to 0.053 ns, ring 0.63 to 0.67 GHz, glitch_out
-11.7 to -10.0 fC, residual 5.7 to 6.0 %. So at ss no change that moves the record at all can
keep every term within 2 %; the static currents, which set the SFDR, agree within 5e-12 A.

A sfdr run now costs about 6 s of static sweep, 77 to 81 s of transient, 4 s of fit and 3 s of
model (loaded machine), against 85 to 141 s of block runs and 5 to 21 s of model before. That
is above the 60 s that the CPU budget gives it, and ``signoff/pending`` lists it.

Fitted terms with the old and the new static sweep
--------------------------------------------------

The sfdr bench was run at tt, ss and ff without mismatch twice at the same time, once as it
stands and once with the static sweep of the fit as it was before (kit compatibility kept,
no device bypass), six runs side by side (sfdr bench, 2026-12-25). The transient is the same
in both. Every fitted term stayed within 2 %:

=====================  =========  =========  ======  =========  =========  ======  =========  =========  ======
Term                   tt old     tt new     %       ss old     ss new     %       ff old     ff new     %
=====================  =========  =========  ======  =========  =========  ======  =========  =========  ======
t_delay_ns             0.3027     0.3027     0.00    0.4362     0.4345     -0.37   0.2581     0.2581     0.00
tau_ns                 0.2233     0.2233     0.00    0.03987    0.03999    +0.29   0.2369     0.2369     0.00
ring_ghz               1.061      1.061      0.00    0.6299     0.6289     -0.17   1.044      1.044      0.00
ring_damping_per_ns    4.897      4.897      0.00    4.584      4.565      -0.42   4.540      4.540      0.00
ring_rel               2.074      2.074      0.00    5.469      5.468      -0.01   2.060      2.060      0.00
ring_phase_rad         3.087      3.087      0.00    -3.133     -3.133     -0.01   3.075      3.075      0.00
glitch_t0_ns           0.1271     0.1271     0.00    0.1901     0.1911     +0.51   0.1343     0.1343     0.00
glitch_in_fc           -0.6365    -0.6365    0.00    4.512      4.563      +1.12   -0.5193    -0.5193    0.00
glitch_out_fc          -7.262     -7.262     0.00    -11.53     -11.60     -0.64   -7.222     -7.222     0.00
boundary_rise_fc       8.348      8.348      0.00    13.03      13.12      +0.68   8.506      8.506      0.00
boundary_fall_fc       0.8581     0.8581     0.00    -5.553     -5.621     -1.23   0.4987     0.4987     0.00
clock_p_fc             0.002206   0.002207   +0.02   0.002309   0.002354   +1.93   0.003191   0.003191   0.00
clock_n_fc             -0.08003   -0.08022   -0.25   -0.1676    -0.1684    -0.46   -0.08416   -0.08416   0.00
sfdr_dbc               67.813     67.813             66.306     66.308             67.814     67.814
CPU of the runs, s     200.3      125.3              126.4      108.9              185.9      121.7
=====================  =========  =========  ======  =========  =========  ======  =========  =========  ======

The cell currents agreed within 1.1e-9 A. This time the ss fit stayed in the same minimum, so
its terms moved by at most 1.9 %, where the earlier pair of runs described above moved them by
up to 21 %. The CPU figures include the fit's transient, which is the same in both, so they
show the load of six runs at once more than the sweep.

Tone bench
----------

The tone bench runs the fit and then a transient of 81 latch edges through the same block. With
a 40 ps step bound the tone transient took 9,531 time points. An 80 ps bound took 7,374 and
read the transistors' largest residue harmonic at -57.98 dBc against -57.91 dBc at tt, so the
tone transient keeps the 80 ps bound while the fit keeps its 40 ps.

Two settings were then tried on the tone transient alone, at tt, three runs of the same deck
side by side with a load of 7 to 9 on the 8 cores (2026-12-25):

=======================  ===========  =======  ==================================
Setting, tt              Time points  CPU      Transistors' largest residue
=======================  ===========  =======  ==================================
80 ps bound (kept)       8,584        1,031 s  -57.98 dBc
device bypass            8,584        939 s    -57.67 dBc
trtol=10                 7,635        953 s    -58.30 dBc
=======================  ===========  =======  ==================================

Each saved 8 to 9 % of CPU and moved the figure by 0.3 dB, so neither was kept. The same deck
had cost 618 s at a lower load, so a tone run's CPU depends on how many runs share the machine
by more than any setting above saves.

Tanh sources, a bound lifted between edges and a shorter preroll
----------------------------------------------------------------

The fit's transient was run again on the block-run folders of the clean-clone CI run of 75f97a7
(its nominal sfdr runs at tt, ss and ff), with the handover fit of the model in place, with two
to eight runs sharing the 8 cores (2026-12-25). The bound was lifted between latch edges by
stopping the run 1.4 ns after each edge and setting ``nostepsizelimit`` until 0.4 ns before the
next one, with the bound given as the tran line's step.

=======================================  =======  ======  ==========================================
Fit's transient                          Points   CPU     Outcome
=======================================  =======  ======  ==========================================
Pulse and PWL sources, 40 ps bound, tt   1,169    74.9 s  reference
Tanh sources, bound lifted, tt           714      64.5 s  delay 0.2185 to 0.2117 ns, 15 % less CPU;
                                                          tanh sources moved the tone's residue
Pulse sources, bound lifted, ss          986      62.2 s  against 1,138 points and 64.9 s, but the ss
                                                          fit fell into its other minimum (delay
                                                          0.41 to 0.76 ns, residual 5.7 to 8.1 %)
Pulse sources, bound lifted, ff          1,000    62.2 s  against 1,170 points and 68.6 s
Load and set-up alone, tt                         8.3 s   the transient stopped at 0.1 ns
=======================================  =======  ======  ==========================================

Each time point cost more Newton iterations where the steps were longer, so 39 % fewer points
saved only 14 % of the CPU. Neither setting was kept.

The tone transient was run at tt from the same folders, one run at a time beside two to eight
others:

===========================================  =======  ======  ==========================================
Tone transient, tt                           Points   CPU     Transistors' largest residue harmonic
===========================================  =======  ======  ==========================================
Preroll of 16 codes, 80 ps bound (kept)      7,374    424 s   -57.975 dBc, the CI run's figure exactly
Preroll of 4 codes                           6,307    390 s   -57.772 dBc
Preroll of 16, bound lifted between edges    7,105    457 s   -58.723 dBc
Preroll of 4, bound lifted between edges     6,053    366 s   -59.140 dBc
Tanh sources on ck and the L3 drives, whole  --       --      -56.69, -53.44 and -57.28 dBc at tt, ss
tone bench                                                    and ff against -57.98, -54.93, -55.55
===========================================  =======  ======  ==========================================

Every change moved the residue by more than the 0.1 dB that a cost change may, so the tone
transient is as it was. The residue follows the shape of the ck and L3 edges, not only their 10
to 90 % times, as the decoder and cell benches also found for their clocks.

Shared block runs, and a faster fit and model
----------------------------------------------

The burst, tone and sfdr benches fit the model at each corner on the same four blocks, and in the
clean-clone CI run of 362c728 their block runs were the same to the last bit: ``fit_dc.dat`` and
``fit_tran.dat`` of the three benches had one checksum at tt, one at ss and one at ff, and so had
the parameter files. The decoder and sequencer that only the burst's netlist holds change nothing
in them. The block runs of a key (the corner's header with the dates and sizes of the kit files it
includes, the text of bias, csarray, swdrv and clkbuf, ngspice's date and size, and the scripts
that write the decks) are now kept under ``build/fit_runs`` by the first run that needs them, and
a later run with the same key copies them and prints ``cpu_s = 0.0``. A lock holds the later runs
while the first one simulates. The mismatch samples and the planted array fault have keys of
their own and simulate as before. Every sign-off from ``make signoff`` starts with the folder
empty. Six of the nine nominal fits of a CI run no longer simulate, about 450 s of CPU.

The fit's own CPU was 4 to 15 s a run, most of it numpy's call overhead in the cost function
(5,500 calls at ss). The onset weights are now added with ``np.add.at`` in the order of the onsets,
and the shapes are computed once a call on a grid that holds every record's widened grid. Both
give the same numbers to the last bit. The parameter files of the 30 mismatch samples of the run
of 362c728, refitted from its records, are byte for byte the files of that run, and the fit takes
4.0, 8.4 and 6.7 s at tt, ss and ff against 7.6, 14.8 and 8.8 s (one fit at a time beside 6 to 9
other runs, 2026-12-26).

The model spent about 6 s a run in Icarus, 40 % of it summing the static levels of every code
at every edge and counting moved cells one call at a time. It now sums the levels of all 256
codes once after reading its parameters, counts moved unary cells from the two thermometer
codes, and visits only the cells that move. On the sfdr tone of tt sample 1 its output file is
byte for byte the old one, in 3.2 s against 6.3 s (2026-12-26).

A sign-off of the sfdr bench at tt (nominal and 10 samples) after these changes gave the figures
of the CI run of 362c728 to the last digit (sfdr_nominal 54.599 dBc, samples 52.403 to
55.743 dBc), and the tone bench at tt gave -57.975 dBc, -56.123 dBc and 1.852 dB as in that run
(``signoff sim``, 2026-12-26).

One transient a corner for every mismatch sample
------------------------------------------------

The sfdr bench's aim of 1,000 s for 33 runs leaves about 30 s a run, less than the fit's
transient alone (about 66 s). The transient would have to run once a corner, with each sample
keeping only its own static sweep. This was tried on the records of the 30 mismatch samples of
the clean-clone CI run of 362c728, refitting and rerunning the model only (2026-12-26):

=====================================================  ==============  ==============  ==============
Sample's model built from                              tt, dB          ss, dB          ff, dB
=====================================================  ==============  ==============  ==============
its static sweep and the nominal transient             -0.94 to +2.16  -2.01 to +2.36  -2.13 to +0.48
its static sweep and handover times, the nominal       -0.93 to +0.82  -1.06 to +1.35  -1.70 to +0.35
settling, ring and glitch terms
the same, with the nominal step shift as well          -0.77 to +1.32  -1.01 to +1.38  -1.61 to +0.20
=====================================================  ==============  ==============  ==============

Each entry is the range over the 10 samples of the SFDR against the sample's own fit. The
handover times of the drivers' own mismatch move the SFDR by up to 2.4 dB, and the settling,
ring and glitch terms fitted on the sample's own records by up to 1.7 dB, against the 0.1 dB
that a cost change may move it. Every sample therefore keeps its own transient, and the sfdr
bench cannot reach its aim with this fit.

In the clean-clone CI run of 1c50cff (2026-12-26) the burst's fits simulated at tt, ss and ff
(90, 81 and 86 s), and the tone's and the sfdr bench's nominal fits copied their block runs, so
those six runs printed no block-run CPU. Every figure of the tone and sfdr rows was that of the
run of 362c728. The sfdr bench still cost 2,759 s (453 units), because its 30 mismatch samples
each simulate their own block runs, 79 s on average in that run.
