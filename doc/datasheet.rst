mersteer datasheet
==================

mersteer is an 8-bit current-steering DAC hard macro for SKY130. It sinks a differential 4 mA
full scale from two 50 Ω loads returned to vdda at 300 MS/s, and it powers down between bursts
and wakes up in a fixed number of clock periods. The six MSBs are thermometer coded into 63 unary
cells of 4 LSB each, and the two LSBs steer binary cells of 1 and 2 LSB. A pipeline of dynamic
gates on three clock phases decodes the code without memory of its own, a latched driver in each
cell retimes it, and every cell switches on the same latch edge. A cascode NMOS mirror fed from
your reference current biases the array. A small sequencer holds the output at mid-scale during
wake-up and then raises ready. Every analog block is built from the 1.8 V devices of
sky130_fd_pr, and the sequencer is synthesised to sky130_fd_sc_hd.

Block diagram
-------------

::

   d[7:0] ---> decoder ---------------------------------> 65 swdrv ---> csarray ---> outp, outn
   force  --/  L1 capture (k1), L2 row and column          latch on ck     ^    ^
               thermometer (k2), L3 cell gates (k3)                        |    |
   ph1..ph3, ph1b..ph3b ---> clkbuf (en gates the phases) ---> k1..k3, k1b..k3b, ck
   en ---> sequencer (sky130_fd_sc_hd) ---> force, forceb, ready     iref ---> bias: vbn, vbc

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdda
     - supply
     - Analog supply of the bias and the current cells
   * - vddd
     - supply
     - Digital supply of the clock buffers, decoder, drivers and sequencer
   * - vssa
     - ground
     - Analog ground of the bias and the current cells
   * - vssd
     - ground
     - Digital ground. Join it to vssa at one point outside the macro.
   * - iref
     - current in
     - Reference current, sunk by the bias. One LSB is iref/32.
   * - ph1, ph2, ph3
     - in
     - Non-overlapping pipeline phases
   * - ph1b, ph2b, ph3b
     - in
     - Complements of the phases
   * - d[7:0]
     - in
     - Sample code, offset binary
   * - en
     - in
     - Enable, asynchronous. Low powers the macro down.
   * - ready
     - out
     - Asserted when the wake-up count has passed
   * - outp, outn
     - current out
     - Output currents, code × 1 LSB on outp and (255 − code) × 1 LSB on outn

Operating conditions
--------------------

The macro is specified under the conditions below. The figures in the results table were taken
with these loads and sources at three corners: tt (1.8 V, 27 °C), ss (1.62 V, −40 °C, high
resistance and capacitance) and ff (1.98 V, 85 °C, low resistance and capacitance).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
   * - Supply, vdda and vddd
     - 1.62 to 1.98 V
   * - Temperature
     - −40 to 85 °C
   * - Reference
     - 502 µA sunk by iref (testbench source: 100 kΩ and 1 pF)
   * - Sample rate
     - 300 MS/s, so the period T is 3.33 ns
   * - Load of each output
     - 0.5 pF pad, 1 nH bond wire, then 50 Ω to vdda with 0.5 pF on the board
   * - Phase inputs
     - Driven through 50 Ω with 50 ps edges
   * - Data and en inputs
     - Driven through 50 Ω with 100 ps edges

One LSB is 4 mA / 255 = 15.69 µA on each pin, so a step of one code moves the differential
current outp − outn by 31.4 µA. At full current a pin sits 0.2 V below vdda. Other loads have
not been simulated.

Clock phases
------------

You supply three non-overlapping phases and their complements. Each phase is high for T/3 less a
gap of 100 ps (1.01 ns at 300 MS/s), and the phases follow each other in the order ph3, ph1, ph2.

.. list-table::
   :header-rows: 1

   * - Phase
     - Rises at
     - Falls at
   * - ph3
     - 0
     - T/3 − 100 ps
   * - ph1
     - T/3
     - 2T/3 − 100 ps
   * - ph2
     - 2T/3
     - T − 100 ps

Each complement is the inverse of its phase, with its edges at the same times. The phases must be
running from the rise of en. While en is low they can be held in any state or stopped.

Each decoder level precharges in the phase before its own, evaluates in its own and holds its
result in the next, so every level reads one that is holding.

.. list-table::
   :header-rows: 1

   * - Level
     - Precharge
     - Evaluate
     - Hold
   * - L1, capture of d[7:0] and force
     - ph3
     - ph1
     - ph2
   * - L2, row and column thermometer
     - ph1
     - ph2
     - ph3
   * - L3, one gate per cell
     - ph2
     - ph3
     - ph1

The drivers take L3 on the latch clock ck, which rises in the gap after ph3 falls.

Data launch and latency
-----------------------

Launch d[7:0] at the rise of ph3 and hold it through ph1. L1 captures the code in ph1, L2 and L3
decode it in ph2 and ph3, and the drivers latch it at the fall of ph3 one period after its launch
(4T/3 after the launching edge, less the gap). The output then holds that code for one period.
The settled value of a sample is taken at the end of that period, just before the next latch
edge, so the output follows the code one period after its launch.

Wake-up
-------

en is asynchronous. When it rises, the bias starts at once and a two-flop synchroniser on ph3
passes en to the sequencer within two periods. The sequencer then counts N = 10 periods of ph3.
Throughout the count, force holds the code at 0x80 whatever you apply to d[7:0], so the output
carries mid-scale current while the bias settles. When the count ends, force is released and ready
is asserted on the same ph3 edge. The code launched on that edge is the first to reach the output,
4T/3 later.

ready is asserted on the twelfth rise of ph3 after the one that precedes en, or on the thirteenth
when en comes just ahead of a rise, because the routed netlist delays en to the flops' resets.
The synchroniser passes en on the second rise after the resets are released, and the count takes
ten more. If en comes a time δ after a rise of ph3 and the resets are released before the next
rise, ready follows en by (2 + N) T − δ plus the delay of a flop, and the output reaches the
applied code 4T/3 and one settling time after that. At 300 MS/s, (2 + N) T is 40 ns. When en
comes closer to the next rise than the reset delay, that rise is not taken and ready comes one
period later. The longest wake-up therefore belongs to an en that comes just under the reset
delay ahead of a rise of ph3, and ready then follows en by (2 + N) T plus the reset delay and
the delay of a flop.

The wake-up rows in the results table run from en to the output within 0.5 LSB of full scale,
with 0xFF applied, and in that testbench en rises 0.1 ns after a rise of ph3 at the pins. The
worst case over every alignment of en is therefore longer than the figure in the table by at most
the reset delay plus 0.1 ns. The logic testbench checks the count of ph3 edges from en to the
release of force at several alignments of en on the RTL, which has no reset delay. No testbench
raises en just ahead of a rise of ph3 on the routed netlist.

Power-down
----------

Pull en low to power the macro down. The sequencer is reset at once, so ready falls and force is
asserted again. The clock buffers hold every evaluate foot off and every precharge on, so every
dynamic node sits high and nothing floats. The bias steers the reference into its own dump path
and pulls vbn and vbc to vssa, so the array carries no current and both outputs rest at vdda. You
can leave the reference connected and the phases in any state. The supply current in power-down
is the ``pd_current`` row of the results table.

Results
-------

.. include:: datasheet_results.rst
   :start-after: .. begin run
   :end-before: .. end run

``python3 -m mersteer.datasheet`` writes the results below and the curves from the output folder
of a sign-off run.

Each figure is the worst at its corner: the largest against a maximum, the smallest against
a minimum. Where a row has mismatch samples (fixed seeds), the figure is the worst of them. The
source column says what was simulated:

* extracted array: the current array is its Magic extraction with capacitance, and every other
  block is a schematic with junction areas and estimated wire loads,
* schematic: every block in the testbench is a schematic,
* model: the real-number model, with parameters fitted from block runs at the same corner and
  sample,
* model against transistors: the model compared with the whole macro on the same codes,
* RTL and model: the sequencer's RTL in a self-checking testbench around the DAC's real-number
  model, and its reset test, in Icarus,
* routed layout: the sequencer as placed and routed in sky130_fd_sc_hd.

A dash means that the row is not specified at that corner. "Not measured" means that the run
held no figure for the row, because its testbench did not yet exist or did not yet print it. The
status is the one that ``signoff`` gave the row, and stretch rows gate nothing.

.. include:: datasheet_results.rst
   :start-after: .. begin table
   :end-before: .. end table

The rows measure the following.

.. include:: datasheet_results.rst
   :start-after: .. begin definitions
   :end-before: .. end definitions

Curves
------

Static linearity
~~~~~~~~~~~~~~~~

The lin testbench sweeps all 256 codes with the switch gates held at the drivers' levels. DNL
and INL are in LSB of the line through the end points, untrimmed.

.. include:: datasheet_results.rst
   :start-after: .. begin linearity
   :end-before: .. end linearity

Burst and wake-up
~~~~~~~~~~~~~~~~~

The burst testbench starts the whole macro powered down with the phases held. en rises with
0xFF applied, and after ready the macro plays 0xFF and 0x00 for 3 periods each, then a 64-code
pattern of full-scale and non-complementary steps, then 0xFF again for 3 periods. The dots are the settled
samples.

.. include:: datasheet_results.rst
   :start-after: .. begin burst
   :end-before: .. end burst

Full-scale step
~~~~~~~~~~~~~~~

The step from 0x00 to 0xFF is the largest the output makes. The plot gives the error of the
differential output from the ideal 0xFF level of the same run, in LSB, against the time from the
fall of ph3 that latches the code. The latch delay comes first, then the switch transition and the
ringing of the pad, bond wire and board capacitance. The edge at the right is the next code, 0x7F.

.. include:: datasheet_results.rst
   :start-after: .. begin step
   :end-before: .. end step

Spectrum
~~~~~~~~

The sfdr testbench fits the model from block runs with each sample's mismatch and plays a
full-scale coherent tone of 509 cycles in 4096 periods (near fs/8). The record is the
differential output current at 8 points per period, and the spectrum runs from DC (left out) to
fs/2.

The SFDR figure holds the static error of every cell, from a DC sweep of the same sample's bias
and array, and the dynamic terms that the model fits from the same sample's step runs: the
settling, the ring, the glitch areas per switching cell and per crossing of 0x7F/0x80, and the
handover of each cell. Each cell hands its current over at its own time, set by its switch
gate line, and later in a step of few cells than in a full-scale step. Because a cell always
switches at the same level of the signal, those times turn into harmonics. The settling and the
ring alone are linear in the step and add none.

The table below gives, at each corner, the model's SFDR with mismatch (worst sample), the same
tone on the static levels alone (every dynamic term set to zero), and the nominal model. The last
two columns come from the tone testbench, which plays a 64-sample tone to the transistors (bias,
array, drivers and clock buffer, without mismatch) and to the model fitted at the same corner,
and gives the largest harmonic of each one's dynamic residue. The gap between the static and the
full SFDR is what the cells' switching takes away. The model's residue lies 0.5 to 2 dB above
the transistors' (model_dynamics row), so its SFDR reads low by about that much where the
dynamic terms set it. Until the driver row is drawn for equal handover times, the macro's SFDR
is set by its dynamics, near 51 to 56 dBc, not by static mismatch.

.. include:: datasheet_results.rst
   :start-after: .. begin dynamics
   :end-before: .. end dynamics

.. include:: datasheet_results.rst
   :start-after: .. begin spectrum
   :end-before: .. end spectrum

Current array layout
~~~~~~~~~~~~~~~~~~~~

Each unary cell is split into two halves placed point-symmetric about the array centre, so a
linear gradient cancels within every cell. The binary cells sit at the centre, and a ring of
dummy devices with their gates on vssa surrounds the array.

.. figure:: csarray_layout.png

   Drawn current array.

Output noise
------------

The noise figures are an estimate. ngspice has no periodic noise analysis, and its devices are
silent in transient, so the noise was taken from a ``.noise`` analysis of the bias and the
extracted array at static codes, with the switch gates held at the drivers' levels. The noise of
the clock buffers, decoder and drivers, and any noise folded by switching, is not included. The
50 Ω loads were noiseless in the testbench, so add their own thermal noise to these figures. The
figures below come from ``signoff sim signoff/mersteer.toml noise --corner tt --samples 0`` on
2026-12-24 (tt, nominal, no mismatch).

.. list-table::
   :header-rows: 1

   * - Code
     - Differential output current noise, 1 kHz to 150 MHz (nA rms)
     - The same in differential LSB (31.4 µA)
     - Density at 10 MHz (pA/√Hz)
   * - 0x00
     - 826.7
     - 0.026
     - 92.8
   * - 0x80
     - 353.2
     - 0.011
     - 31.5
   * - 0xFF
     - 826.7
     - 0.026
     - 92.8

The noise is largest at the end codes and about 2.3 times lower at mid-scale. This is consistent
with noise of the shared bias, which moves every cell together and mostly cancels in the
difference when the cells are split evenly between the outputs. Every figure is well below the
quantisation noise of 0.29 LSB rms.
