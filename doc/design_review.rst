Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan. A second reading of the plan added the cases S1 to S4, a review of the first working
circuit added V1 to V7, a review of the drawn array and the model added W1 to W7, a review
of the plan for the drawn core and the CI budget added X1 to X5, a review of the CI-cost and
model-dynamics landing added Y1 to Y5, and a review of the plan for the drawn driver row, its
charge return and the CI reference added Z1 to Z5. Each finding below names the test or run that covers it and its status in
this tree. Status words: *covered* (the test or run exists
and passes), *open* (it exists and fails, or is listed in ``signoff/pending``), *later* (the part
that carries it is not built yet, and ``signoff/pending`` lists it).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A swapped output, inverted decoder bits or half full scale normalise away against the run's
       own endpoint line, and a residue on complementary steps cancels.
     - high
     - Levels from 0x00 and 0xFF holds, non-complementary steps in the pattern (0x00 to 0x80,
       0xFF to 0x7F), fixed latency, and the whole record void unless full scale on outp is
       positive and within 10 % of 4 mA.
     - ``tests/test_settling.py`` (swapped, half gain, residue, truncated record) and
       ``burst.code_errors``
     - covered (0 code errors at tt, ss and ff)
   * - R2
     - Races at phase boundaries discharge held L3 nodes; charge sharing drops a held node inside
       the latch window.
     - medium
     - 100 ps phase gaps, feet off before the next level but one precharges, ck in the gap after
       k3, edge-triggered latch, keepers on held nodes.
     - ``decoder`` bench at ss and ff (``errors``, ``droop_pct``)
     - covered (0 errors, droop 2.8 % ss, 4.9 % ff)
   * - R3
     - A full-swing driver crossing collapses the common node of every cell at ss.
     - medium
     - nfet_01v8_lvt switches and cascode, make before break, source device Vov at most 0.35 V.
     - ``cell`` bench at ss (``vc_min_v``, ``headroom_mv``)
     - covered (0.744 V, 153 mV at ss; 0.726 V with 10 mismatch samples)
   * - R4
     - The wake-up time left out decoder latency and the restart of the phases.
     - high
     - t_wake = (2 + N) T + 4T/3 + 1.5 ns with N = 22; the phases run from the rise of en; the
       burst starts powered down and restarts the phases with en. The count is now 10 (V3).
     - ``burst.t_wake_ns`` at every corner; the ``logic`` bench counts the ph3 edges from en to
       the release of force at six alignments of en
     - covered (45.2 to 45.6 ns; 12 edges at every alignment on the RTL, while on the routed
       netlist an en just ahead of a rise takes 13, which no bench runs)
   * - R5
     - The bias line could not settle in its budget with 251 uA on 9.5 pF.
     - medium
     - iref 502 uA, vbn node at most 9 pF, tolerance 0.39 mV, dummy gates on vss.
     - ``wake`` bench at ss (``t_vbn_ns``) and ``burst.t_wake_ns``
     - covered (16.3 ns at ss)
   * - R6
     - A miswired force path or an early ready passes unseen because 0xFF is applied during
       wake-up.
     - high
     - code_errors counts the last four samples before ready away from 0x80, and any sample that
       leaves 0x80 before ready.
     - ``tests/test_settling.py`` (unforced wake, early ready), ``burst.code_errors``, and the
       ``decoder`` bench with force high
     - covered
   * - R7
     - A 2,800 MOS burst scaled from an inverter chain takes about 52 minutes a corner.
     - high
     - Shared runs per bench and corner, burst within 25 minutes on one thread, device count cut
       first if slower.
     - Burst CPU time recorded in the README
     - covered (22 to 23 min of ngspice a corner on one thread, and 1.5 to 2.5 min for the model's block runs)
   * - R8
     - The fault that must move a model figure cannot aim at pd.
     - medium
     - That fault aims at the sfdr figure without mismatch (row ``sfdr_nominal``, at least
       50 dBc), one run a corner.
     - ``tests/faults/binary_gates_swapped.patch`` aims at ``spec:sfdr_nominal``
     - covered (the fault reads 47.08 to 47.09 dBc in its 3 runs against the 50 dBc row)
   * - S1
     - ready can rise on an unsettled bias while every row passes, because 0x80 is blind to the
       bias and the full-scale level comes from the same hold.
     - high
     - The burst holds 0xFF again at its end and takes full scale there; every 0xFF sample after
       ready more than 0.5 LSB from it counts in code_errors.
     - ``tests/test_settling.py`` (slow bias) and ``burst.code_errors``
     - covered
   * - S2
     - A miswired L3 gate is wrong only at codes the pattern may skip.
     - medium
     - The 64-code pattern holds each value of d[7:2] once, alternating halves, 0x00 next to 0xFF,
       all values of d[1:0]; the decoder bench checks all 64 values.
     - ``tests/test_settling.py`` (pattern rules), ``decoder`` bench
     - covered
   * - S3
     - A late release of force gives one full-scale sample when 0x7F is applied during wake-up.
     - medium
     - force and forceb constrained to arrive before the earliest rise of k1; one release
       simulated at ss with 0x7F applied.
     - ``release`` bench at ss, and the output delay of force and forceb in
       ``flow/sequencer.sdc`` (required 1.19 ns after ph3, the earliest k1 at ff)
     - covered (32.125 cells at ss; flow setup slack 0.144 ns)
   * - S4
     - The pd bench removed the reference, so the dump path was never tested.
     - medium
     - The pd bench keeps 502 uA on iref and measures only vdda and vddd, terminations included.
     - ``pd.idd_ua`` at every corner
     - covered (1.02 uA at ff)

   * - V1
     - At ss every sample lands on the tail of a glitch that the fall of ck puts on the held
       side of every driver, so settle read 0.586 LSB and one 0xFF sample counted as an error
       although both plateaus agreed within 0.1 LSB.
     - high
     - A set-reset latch between the sense stage and the output stage of each driver holds the switch
       gates while the sense nodes precharge, so the fall of ck no longer reaches them.
     - ``cell`` bench at ss and ff (``glitch_lsb``, row ``cell_glitch``), ``burst.settle_lsb``
     - covered (glitch 0.0018 LSB at ss; burst settle 0.014, 0.016 and 0.016 LSB at tt, ss and ff, no code errors)
   * - V2
     - ck rose only 19 ps ahead of the fall of k1b at ss, and no figure would have shown it
       closing.
     - medium
     - The decoder bench prints every pipeline margin. The ck NAND2's pull-down stack was widened
       from 3.36 to 5.04 um, which moves ck to 27 ps after k3 and 58 ps ahead of k1b at ss.
     - ``decoder`` bench at ss and ff (rows ``decoder_margin_ck``, ``decoder_margin_l1`` to
       ``_l3``), ``release.force_margin_ps`` (row ``force_margin``)
     - covered (ck 57.8 ps ahead of k1b at ss, 66.5 ps at ff; force 631 ps ahead of k1 at ss with the routed sequencer)
   * - V3
     - vbc lagged vbn on wake-up, so the array overshot its settled current (3.3 mA against
       1.95 mA at 0x80 at ss), which held the count at 22.
     - medium
     - A start-up in the bias pulls the PMOS mirror while vbn or vbc is low, and a boost charges vbn
       beside iref. Both stop short of the final values and turn themselves off. The pinned count
       is now 10 periods.
     - ``wake`` bench at ss and ff (``overshoot_pct``, row ``wake_overshoot``), ``burst.t_wake_ns``
     - covered (overshoot 0.003 % at ss, 0 % at ff; vbn settled 16.3 ns after en at ss)
   * - V4
     - The cell, decoder and lin decks held 65 driver lines and 130 gate sources with no
       generator committed.
     - low
     - ``benches/gen_cell.py``, ``benches/gen_decoder.py`` and ``benches/gen_lin.py`` write the
       decks, and CI regenerates every deck and fails on any difference.
     - ``.ci/run`` (regeneration check)
     - covered
   * - V5
     - One ground served the current sources and the logic, so switching current in the shared
       return would modulate every cell.
     - medium
     - The macro has vssa (bias, csarray) and vssd (clkbuf, decoder, swdrv, sequencer). The
       drawn array's ground is vssa.
     - Netlists and the LVS of csarray (port vssa)
     - covered
   * - V6
     - Each cell kept its four devices in one slot, so a linear gradient left every cell with
       its slot's error.
     - medium
     - Each unary cell is two halves in slots point-symmetric about the centre, b1 mirrors its
       two devices at the centre, and a ring of 84 dummies surrounds the array.
       ``mersteer/placement.py`` drives both the netlist generator and the layout script.
     - LVS of csarray against the generated netlist, ``tests/test_gradient.py``
     - covered
   * - V7
     - No figure compared the arrangement with a plain one.
     - low
     - ``python3 -m mersteer.gradient`` prints the INL under linear and quadratic gradients for
       both arrangements (``doc/gradient.rst``).
     - ``tests/test_gradient.py`` (known answers)
     - covered (0.0006 LSB against 0.318 LSB for a 1 % vertical gradient)
   * - W1
     - CI took 76 minutes on 8 cores and about 570 CPU-minutes, so a 2-core machine would not
       finish within the landing's 120 minutes, and every block drawn next adds extracted
       simulation.
     - high
     - The work was made cheaper without cutting a row, corner, sample or fault: a lin sweep
       that continues from each code instead of searching its operating point again, the same
       cure for the fit's static sweep, a cell bench at trtol=1 under a 40 ps bound, a release
       bench started from a set sequencer state, step bounds held only where a figure is timed,
       the csarray configuration's row moved to the wake bench, and the sfdr fault aimed at a
       nominal row.
     - README's CI record and CPU table per bench, from the clean-clone run
     - open (CI took 56 minutes and 392.2 CPU-minutes against 30 and 200; listed in
       ``signoff/pending`` with each bench whose runs miss their budget)
   * - W2
     - The model's step, ring and glitch terms reached no figure: with them as fitted, at zero or
       five times larger, the settled samples moved by less than 1e-6 LSB and the SFDR by
       0.01 dB.
     - high
     - The tone bench compares the largest harmonic of the dynamic residue (period average less
       each code's static level) of the model and of the transistors on a 64-sample tone.
     - ``tone`` bench at tt, ss and ff (row ``model_dynamics``)
     - covered since the run of 60d1138, once the model took each cell's handover (Y5): the
       model's residue lies 1.85, 0.45 and 1.85 dB above the transistors' at tt, ss and ff,
       against -1 to +3 dB; the handover level was chosen on the same records
   * - W3
     - The datasheet said ready rises 11 periods after the ph3 edge before en and asked for one
       more period, where the RTL raises it on the twelfth edge at every alignment. On the routed
       netlist an en just ahead of a rise takes thirteen.
     - low
     - The wake-up section gives ready as (2 + N) T − δ after en, one period more when en comes
       within the reset delay ahead of a rise, and the worst case over the alignment of en as at
       most the reset delay plus 0.1 ns beyond the burst's figure.
     - ``logic`` bench (edge count at six alignments of en, on the RTL), ``burst.t_wake_ns``; no
       bench runs the routed netlist's thirteenth edge
     - covered
   * - W4
     - Every bench feeds the supplies and grounds ideally, so the split ground and the drivers'
       return current through a bond wire are never exercised.
     - medium
     - Taken up with the drawn drivers.
     - Burst, cell and decoder benches with 1 nH and 0.1 Ω on every supply and ground pin
     - later
   * - W5
     - The csarray configuration's INL row stood pending with a 'tool:' reason, although signoff
       holds a row as schematic while a cell of its bench has no layout, as its help says.
     - low
     - That configuration's row is now the wake bench, pending because the bias is not drawn
       yet.
     - ``signoff/pending`` and the csarray configuration's verdict
     - open (the bias is not drawn yet)
   * - W6
     - The model's 10 ps output step does not divide the period, so a tone of 1,363 cycles in
       4,096 samples read 59.5 dBc at tt (spur at 100.2 MHz) against 67.4 dBc with a 1 ps step.
     - medium
     - The runner reads the model's output at each written instant.
     - ``tests/test_model.py`` (a tone near fs/3 on ideal cells reads the ideal DAC's figure
       within 0.5 dB)
     - covered (67.43 dBc against 67.43 dBc)
   * - W7
     - On a whole-macro burst the model's output led the transistors' by about 160 ps, because
       the fit drove ck from the bench and left out the clock buffer.
     - medium
     - The fit's transient takes ck from clkbuf driven by ph3b at the pins, so the fitted delay
       holds the clock path's (0.139 ns became 0.303 ns at tt).
     - ``burst.model_periods_rms_lsb`` (whole-period difference, printed with no row)
     - covered (model_periods_rms_lsb reads 2.30, 1.92 and 1.64 LSB at tt, ss and ff, against
       5.3 LSB at tt with ck from the bench)
   * - X1
     - The first CPU budget did not add up: the decoder and cell benches alone came to about 46
       CPU-minutes, the tone bench and the nominal sfdr runs were missing, and loaded and quiet
       figures were mixed.
     - high
     - One basis (ngspice's own CPU figures), a budget line per bench, and the tone bench and
       nominal sfdr runs counted.
     - README's CPU table per bench, from the clean-clone run
     - open (one basis and every bench counted, but the runs were measured with every core busy,
       which reads 1.4 to 1.8 times a quiet core's CPU; 378.5 CPU-minutes of simulation)
   * - X2
     - An SFDR comparison on 64 samples cannot see a missing dynamic term below about
       -53 dBc, because an ideal 8-bit DAC reads only 55.0 dBc on that record.
     - high
     - The tone bench compares the residues after each code's static level is taken out, and
       plays the transistors the model's preroll.
     - ``tone`` bench at tt, ss and ff (row ``model_dynamics``), ``tests/test_tone.py``
     - covered (as W2)
   * - X3
     - Through 1 nH a rail, the drivers' gate charge returns through the array and vssa, so vddd
       and vssd move together against the array and the on-gate level falls 70 to 130 mV at ss.
     - high
     - Taken up with the drawn drivers.
     - Burst, cell and decoder rows with the package in the benches
     - later
   * - X4
     - The wiring between separately drawn blocks is never extracted, so the fan-out from the
       drivers to the array's gate lines would be lost.
     - medium
     - Taken up with the drawn drivers, whose row and fan-out form one drawn block.
     - The cell bench's skew row on the extracted driver row
     - later
   * - X5
     - The speed-ups were to be compared at tt, where the decoder and release rows do not run.
     - medium
     - Old and new figures are compared at every corner and sample where each bench's rows run.
     - The side-by-side tables in ``doc/failures/ci_cost_lin_cell.rst``, ``ci_cost_burst.rst``,
       ``ci_cost_release.rst``, ``ci_cost_decoder.rst`` and ``ci_cost_fit.rst``
     - covered, except that the burst's new figures come from its old records cut at the new
       stop rather than from new runs, and the release's old figures at ff from an earlier run
   * - Y1
     - The tone bench's transistor residue peaks in H2 at -57.98, -54.93 and -55.55 dBc at tt, ss
       and ff, so the macro's SFDR on transistors is near 55 dBc, while the datasheet gave 59.1 dBc
       (model with mismatch) and the nominal model 66.3 dBc at ss.
     - high
     - The model carries each cell's handover and a term in the size of the step (Y5), and the
       datasheet and the README give the transistors' residue beside the model's SFDR. The
       circuit's fix, equal handover times, comes with the drawn driver row.
     - ``tone`` bench at tt, ss and ff (row ``model_dynamics``); the datasheet's table of SFDR
       and dynamic residue by corner
     - covered for the model and the datasheet (model_dynamics +1.85, +0.45 and +1.85 dB at
       tt, ss and ff; the model's SFDR with mismatch 52.4, 53.5 and 51.1 dBc); later for the
       circuit (the transistors' residue still peaks at -58.0, -54.9 and -55.5 dBc)
   * - Y2
     - The same benches cost 201.3 CPU-minutes on one machine and 392.2 on another, bench by bench
       1.8 to 2.8 times more, so whether a budget is met depends on the machine.
     - medium
     - CI times a frozen reference deck of kit inverters (``benches/reference.sp``) at the
       benches' job count, median of three rounds, before its test command, and states every
       bench's cost in its units as well as in seconds.
     - ``python3 -m mersteer.reference`` and ``python3 -m mersteer.cost`` in ``.ci/run``;
       ``tests/test_reference.py``, ``tests/test_cost.py``
     - covered (in the clean-clone run of 1c50cff the reference read 6.097 s and the test
       command cost 1,639 units against 2,672 before, 61 %, about 68 % judged by the benches whose
       code did not change, 69 % in the clean-clone run of cf79f13, 87 % in that of d6e1b91 and
       72 % in that of 998bdb5; the 60 % aim is missed and stands in ``signoff/pending``)
   * - Y3
     - The burst's phase sources put 12 corners into every period, and each cuts the step
       (14,783 points in the 343 ns ff burst).
     - low
     - Smooth (tanh) edges of the same 10 to 90 % time on the sources, kept where the figures
       stay within their bounds.
     - The side-by-side tables in ``doc/failures/ci_cost_burst.rst`` and the other cost notes
     - covered (the burst's three corners cost 290 units against 783 in the run of 1c50cff,
       every figure within its bound; the fit's and the tone's transients keep their sources,
       because tanh edges moved the tone's transistor residue by 1.3 to 1.7 dB)
   * - Y4
     - Aligned with the transistors on the ss tone record, the model differs by 5 to 10 LSB for
       about 1 ns after each transition, because its glitch starts with the edge while the
       transistors' comes later and spreads with the cells' switching times.
     - low
     - Each moved cell starts at its own handover, fitted from the fit's transient, and the
       glitch areas move with it.
     - ``tone`` bench (row ``model_dynamics``), ``burst.model_periods_rms_lsb``,
       ``tests/test_model.py`` (each cell at its own onset against the equations)
     - covered (model_dynamics met at every corner; model_periods_rms_lsb 2.35, 2.82 and 1.46
       LSB at tt, ss and ff)
   * - Y5
     - In a full-scale step the off-going gates pass 0.7 vdd 554 to 795 ps after ck at tt (58 ps
       rms, trend -24 ps from cell 1 to 63), set by each gate line's load, and 16 cells
       switching alone hand over 85 to 94 ps later than in the full-scale step.
     - high
     - The fit times every moved cell's handover (off-going gate through 0.9 vdd) in the fit's
       own transient, and the model takes a handover per cell and direction and a delay per cell
       fewer than all 65 in a step. The driver row drawn for equal handover times follows.
     - The fit's handover figures (trend, spread and step shift in each direction), printed by
       the ``tone`` and ``sfdr`` benches at every corner; ``tests/test_fit.py``
     - covered for the model (trend -21 to -33 ps, spread 52 to 65 ps rms and step shift 40 to
       66 ps at 0.75 vdd, tt to ff); later for the circuit
   * - Z1
     - The latch clock may spread 20 ps along the row, which alone gives H2 near -58.6 dBc if it
       follows the decoder order, and the cell bench starts at each latch's own clock pin.
     - high
     - The handover is timed from the input of ck's last stage, ck is drawn with the driver row,
       and the benches that time the cells hold clkbuf.
     - The cell bench's trend row on the extracted driver row
     - later (the driver row is not drawn yet)
   * - Z2
     - The skew of two chosen cells is the wrong figure: a random 2 ps spread per cell gives
       two cells more than 5 ps apart in 7.7 % of samples, while the trend that makes H2 is 0.9 ps.
     - medium
     - The figures are the span of a least-squares line through the 63 unary cells' handover
       times against decoder order, the RMS spread about it and the mean shift of smaller
       steps, in each direction.
     - The fit's printed handover figures now; the cell bench's rows with the drawn driver row
     - covered for the figures the fit prints; later for the cell bench's rows
   * - Z3
     - 3.6 pC of gate charge on 300 pF droops 12 mV, and the lowest common node has 6 mV of
       margin at ss with mismatch.
     - high
     - Droop within about 3 mV (about 1.2 nF), margin regained in the cell, or less gate charge.
     - The common-node rows with the package in the benches
     - later (the package and the decoupling come with the drawn driver row)
   * - Z4
     - 300 pF from each digital rail to vssa with 1 nH and 0.1 ohm a pin resonates near 168 MHz
       (Q about 10) and 291 MHz (Q about 18), 3 % below the sample rate.
     - high
     - vddd decoupled to vssd as well, every loop damped to a Q near 1, and an alternating 0x00
       and 0xFF stretch on the whole macro with the package.
     - The alternating stretch's common-node and code figures
     - later (as Z3)
   * - Z5
     - The old budget spent 199 of 200 CPU-minutes with the burst at 800 s a corner, and the tt
       lin sweep proposed as the reference is itself a bench that changes with the design.
     - medium
     - A frozen deck kept for timing alone, run at the benches' job count, median of three, and
       a table per bench in its units.
     - The reference figure and the cost table of ``.ci/run``
     - covered (the reference deck and the table in both units are printed by ``.ci/run``)

The figures in the status column come from ``signoff run signoff/mersteer.toml`` in the
clean-clone CI run of commit c632b9a on 2026-12-25, with the drawn array extracted in
every bench that holds it and the other blocks as schematics. R7's CPU time is the burst's
ngspice time on one thread in that run, with the other runs sharing the machine.
The statuses of R8, W1 to W7 and X1 to X5 come from the clean-clone CI run of commit 108ddd3
on 2026-12-25, made in the same way. The statuses of Y1 to Y5 and Z1 to Z5 come from the
clean-clone CI run of commit 60d1138 on 2026-12-25, against the run of 75f97a7 on the same machine
for the cost figures, except the cost figures of Y2 and Y3, which come from the clean-clone CI
run of commit 1c50cff on 2026-12-26.
