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
