Switch driver and sequencer failures
====================================

Common node dip with the first driver
-------------------------------------

The first driver had 1.68 um pull-ups and a 0.42/0.15 um pull-down stack in its output latch.
Against a stand-in cell with a 3 um switch at ss, the common node fell to 0.68 V on every step.
The falling gate started to drop while the rising gate was still near 1.2 V. At ss and -40 C the
switch is nearly subthreshold, so the common node sits only about 0.75 V above vss with the gate at
1.62 V, and every millivolt the gates lose through the crossing comes off it. The pull-ups were
widened to 3.36 um and the pull-down stack lengthened to 0.30 um, so the rising gate reaches the
rail before the falling gate leaves it. The array's own 3 um switches then gave 0.765 V on the
unary cells and 0.735 V on the 1 LSB cell (cell bench, ss). Wider switches raise the common node
(0.81 V at 8 um in a single-device sweep at ss) if more margin is needed.

Sequencer netlist with a floating buffer input
----------------------------------------------

forceb and ready come from the same register, so Yosys gives them one net. The first SPICE writer
renamed that net once for each output buffer, and the forceb buffer input was left on a name that
nothing drove. synth/spice_ports.py now names every net before it inserts the buffers.

Sequencer count in transistors
------------------------------

With en rising 0.125 ns after a ph3 edge at ss, force was released after 23 ph3 rises, not 24.
The reset of the first synchroniser flop was removed while its clock was still high, so that flop
took the edge it had just missed. With en 0.5 ns after the edge the count was 24. Both stay within
2 + N, so nothing was changed. Note that an Icarus run which holds en low from time zero never
sees a falling edge on en, so the flops stay unknown until en falls once.
