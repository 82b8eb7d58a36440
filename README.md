# mersteer

mersteer is an 8-bit segmented current-steering DAC hard macro for SKY130. It delivers a
differential 4 mA full scale into two 50 Ω loads at 300 MS/s, powers down between bursts, and
wakes in a defined time. The six MSBs are thermometer coded into 63 unary cells of 4 LSB, and the
two LSBs drive binary cells of 1 and 2 LSB. The decoder is a memoryless pipeline of dynamic gates
on three clock phases and their complements, a latched driver per cell retimes the decoded code,
and a cascode NMOS mirror biases the array. A small SystemVerilog sequencer holds the zero code
during wake-up and raises ready. Every block is hand-written SPICE on the 1.8 V devices of
sky130_fd_pr, and the sequencer is synthesised to sky130_fd_sc_hd.

```
 d[7:0] --> decoder: L1 capture --> L2 row/column thermometer --> L3 cell gate --> 65 swdrv --> csarray --> outp, outn
 force  --/      (k1)                   (k2)                        (k3)          latch on ck    ^   ^
 ph1..ph3, ph1b..ph3b --> clkbuf (en gates the phases) --> k1..k3, k1b..k3b, ck                 |   |
 en --> sequencer (SystemVerilog, sky130_fd_sc_hd) --> force, forceb, ready         iref --> bias: vbn, vbc
```

## Results

The figures come from `signoff run signoff/mersteer.toml` in the clean-clone CI run (`bash
.ci/run`) of commit 1c50cff on 2026-12-26, whose verdict is SIGNOFF PASS. Every row of the
specification and every row of the project's own is met. The current array is its extracted
layout (capacitance only) in every bench that holds it, and the other blocks are schematic
netlists. Linearity and SFDR are the worst of 30 and 10 mismatch samples at each corner. The full
table, with the curves, is in `doc/datasheet.rst`, and `signoff/pending` lists what is not met.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| DNL, all codes, with mismatch | ≤ 0.5 LSB | 0.100 | 0.114 | 0.092 | extracted array |
| INL, endpoint line, with mismatch | ≤ 0.5 LSB | 0.288 | 0.338 | 0.260 | extracted array |
| Burst code errors | 0 | 0 | 0 | 0 | extracted array |
| Settled pattern error at 300 MS/s | ≤ 0.5 LSB | 0.011 | 0.014 | 0.016 | extracted array |
| Wake-up, en to full scale (stretch 50 ns) | ≤ 100 ns | 45.7 | 45.5 | 45.7 | extracted array |
| Total power at 300 MS/s | ≤ 20 mW | 12.7 | | | extracted array |
| Power-down current | ≤ 10 µA | 0.011 | 0.003 | 1.02 | extracted array |
| Model against transistors, RMS | ≤ 0.25 LSB | 0.0047 | 0.0276 | 0.0057 | model and extracted array |
| SFDR near fs/8 (stretch 56 dBc, missed) | ≥ 50 dBc | 52.4 | 53.5 | 51.1 | model |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | RTL, routed netlist and model |
| Routed sequencer: setup, hold slack; violations | ≥ 0 ns; 0 | 0.144, 0.209; 0 | | | routed layout |

The model's SFDR now holds each cell's handover time and the later handover of small steps, and
its dynamic residue lies 0.4 to 1.9 dB above the transistors' on the tone bench. Dynamics, not
static mismatch, set it: the same tone on the model's static levels alone reads 59.2 to 61.4 dBc
at worst, and the transistors' own dynamic residue peaks at -58.0, -54.9 and -55.5 dBc at tt, ss
and ff (tone bench, nominal). So the macro supports an SFDR near 52 to 55 dBc, and the 56 dBc
stretch row is missed until the driver row is drawn for equal handover times. Figures of earlier
runs near 59 to 61 dBc came from a model without those terms and read higher than the
transistors support.

The block benches of the design review carry rows of the project's own:

| Row | Limit | Corner | Figure |
|---|---|---|---|
| Wrong L3 outputs, 64 values of d[7:2] and force | 0 | ss, ff | 0, 0 |
| Memory-node droop before it is read | ≤ 10 % | ss, ff | 2.9 %, 5.0 % |
| ck ahead of the fall of k1b | ≥ 50 ps | ss, ff | 57.9 ps, 66.5 ps |
| Each foot off ahead of the precharge it reads (worst, L2) | ≥ 50 ps | ss, ff | 75.4 ps, 80.2 ps |
| force and forceb settled ahead of k1 | ≥ 50 ps | ss, ff | 632 ps, 890 ps |
| Lowest common node through full-scale steps | ≥ 0.72 V | ss | 0.744 V |
| The same, 10 mismatch samples | ≥ 0.72 V | ss | 0.726 V |
| Source and cascode headroom at full scale | ≥ 0 mV | ss | 153 mV |
| Latch clock to switch, nominal and 10 mismatch samples | ≤ 0.4 ns | ss | 0.337 ns, 0.344 ns |
| Held output at the sample instant, ck running | ≤ 0.1 LSB | ss, ff | 0.0018 LSB, 0.0009 LSB |
| Bias wake-up, vbn within 0.39 mV | ≤ 50 ns | ss | 16.3 ns |
| Array current above its settled value on wake-up | ≤ 10 % | ss, ff | 0.003 %, 0.0004 % |
| Unary cells on through the release of force with 0x7F applied, nominal and 10 samples | ≤ 32.5 | ss | 32.13, 32.13 |
| SFDR near fs/8 without mismatch, the row of the planted array slip | ≥ 50 dBc | tt, ss, ff | 54.6, 55.8, 51.6 dBc |
| Model's largest dynamic-residue harmonic less the transistors' | −1 to +3 dB | tt, ss, ff | +1.85, +0.45, +1.85 dB |

The cells' handover in the fit's transient (off-going gate through 0.75 vdd, nominal, the same
run, tone bench) reads as follows. The trend is the span of the least-squares line of the 63
unary cells' times against decoder order, the spread their RMS about it, and the shift the mean
delay of cells timed in smaller steps against the full-scale step, for cells turning on and off.

| Corner | Trend on, off (ps) | Spread on, off (ps rms) | Shift on, off (ps) | Step share |
|---|---|---|---|---|
| tt | −21.4, −22.3 | 52.8, 51.7 | 55.3, 49.0 | 0.23 |
| ss | −25.8, −27.4 | 64.1, 64.2 | 65.8, 61.3 | 0.33 |
| ff | −33.0, −33.1 | 64.5, 64.4 | 44.3, 39.8 | 0.27 |

`doc/crossings.rst` has the same rows at the crossings of the supply and temperature ranges.

## Quick start

You need the sign-off tool `signoff`, ngspice, Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen, KLayout and the sky130A PDK under
`$PDK_ROOT`. They
are on the project's machines; `signoff` is the project's sign-off and is not part of this
repository. Two commands do all the set-up on a fresh machine.

Run the typical-corner burst, print its figures and draw `doc/burst_tt.png`:

    make burst-tt

Run the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`):

    bash .ci/run

`make burst-tt` installs the Python packages of `requirements.txt` (gdstk among them), builds the
generated netlists and decks, the sequencer and the array's GDS, and runs the burst bench at tt. `bash .ci/run` installs what it needs, builds
everything from source and calls `make test`. The last line of `signoff run` is its verdict. Only
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which CI prints.

![Burst at the typical corner, drawn by `python3 -m mersteer.plot` from the tt burst of the clean-clone CI run of 60d1138, 2026-12-25](doc/burst_tt.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdda | supply | Analog supply, 1.62 to 1.98 V: bias and current cells |
| vddd | supply | Digital supply, same range: clock buffers, decoder, drivers, sequencer |
| vssa | ground | Analog ground: bias and current cells |
| vssd | ground | Digital ground: clock buffers, decoder, drivers, sequencer; join it to vssa outside the macro at one point |
| iref | current in | Reference, 502 µA nominal, sunk by the bias; one LSB is iref/32 |
| ph1, ph2, ph3 | in | Pipeline phases, non-overlapping, each high for T/3 less a 100 ps gap |
| ph1b, ph2b, ph3b | in | Their complements |
| d[7:0] | in | Sample code, offset binary, launched at the rise of ph3 and held through ph1 |
| en | in | Enable, asynchronous; low powers the macro down |
| ready | out | High once the wake-up count of 10 ph3 periods has passed |
| outp, outn | current out | Each into 50 Ω returned to vdda; outp carries code × 1 LSB |

## Using the macro

The phases must be running from the rise of en. While en is low they may be held in any state,
and the reference may stay connected: the bias steers it to ground through its own dump path, so
you do not need to switch it off. After en rises, the sequencer waits two ph3 periods for its
synchroniser and then counts 10 more, holding the code at 0x80 (zero differential current). It
then releases the code and raises ready in the same ph3 period. The code launched on that ph3 rise
is the first one to reach the output, 4T/3 later.

A code launched at the rise of ph3 is captured in ph1, decoded in ph2 and ph3, and latched at the
fall of ph3 one period after its launch. The output holds it for one period. The settled value is
taken at the end of that period, just before the next latch edge. The drivers' set-reset latches
hold the switch gates while the sense stages precharge, so the held output stays quiet through the
fall of the latch clock.

## Design

| Block | File | Contents |
|---|---|---|
| bias | `netlist/bias.spice` | Cascode NMOS mirror, 32 LSB diode, vbc branch, dump path and clamps for power-down, and a start-up that brings vbc up with vbn |
| csarray | `netlist/csarray.spice` (from `gen_csarray.py`), `layout/csarray.py` | 8 × 16 slots of two LSB devices; each unary cell is two halves in slots point-symmetric about the centre, each with its own lvt cascode and switch pair; binary cells at the centre; ring of 84 dummies. Drawn with gdstk, 111.6 × 94.2 µm |
| decoder | `netlist/decoder.spice` (from `gen_decoder.py`) | Three-level dynamic pipeline: L1 capture with force, L2 row and column thermometer, L3 cell gates |
| swdrv | `netlist/swdrv.spice` | Sense-amplifier flip-flop on ck, a set-reset latch that holds through the precharge, and a make-before-break output latch |
| clkbuf | `netlist/clkbuf.spice` | Phase gating by en and the latch clock ck |
| sequencer | `rtl/sequencer.sv`, `flow/`, `synth/` | Two-flop synchroniser and counter to 10, placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow; the transistor benches simulate the routed netlist |
| model | `model/mersteer_dac.sv`, `mersteer/fit.py` | Real-number model of the macro, with its parameters fitted from block runs at each corner and mismatch sample |
| top | `netlist/mersteer.spice` (from `gen_top.py`) | Connections and estimated wire loads outside the array |

Device sizes come from the tables in `design/tables/`, which the scripts in `design/` sweep out
of ngspice (`make tables`). `doc/design_review.rst` lists the findings of the design review with
the test or run that covers each, and `doc/failures/` keeps the design failures met so far with
their cause and fix. `mersteer/placement.py` places the cells, and both the netlist generator and
the layout script read it. `doc/gradient.rst` compares the arrangement with a plain one under
gradients (`make gradient`), and `doc/csarray_layout.png` shows the drawn array.

## Benches

| Bench | Contents | Figures |
|---|---|---|
| lin | bias and csarray, switch gates at the driver's levels, DC sweep of all 256 codes | dnl_lsb, inl_lsb (endpoint line) |
| burst | whole macro from power-down: wake-up with 0xFF applied, holds of 0xFF and 0x00, a 64-code pattern, a closing 0xFF hold | code_errors, settle_lsb, t_wake_ns, power_mw |
| pd | whole macro with en low, phases held, reference connected | idd_ua |
| decoder | clkbuf, decoder and drivers through all 64 values of d[7:2] and both force levels | errors, droop_pct, margin_ck_k1b_ps, margin_l1_ps to margin_l3_ps |
| cell | bias, csarray and 65 drivers through full-scale steps both ways and held codes | vc_min_v, headroom_mv, t_sw_ns, glitch_lsb |
| wake | bias and csarray from en | t_vbn_ns, overshoot_pct, t_settle_ns |
| release | whole macro with 0x7F applied through the release of force, started with en high from a set count of the sequencer 3.5 periods before the window | cells_max, force_margin_ps |
| sfdr | block runs and fit at this corner and sample, then the model with 509 cycles in 4,096 samples at 300 MS/s, 8 points a period, once as fitted and once on its static levels alone | sfdr_dbc, sfdr_static_dbc, sndr_db, spur_mhz, the handover figures |
| tone | block runs and fit at this corner, then the fit's block and the model with a 64-sample, 9-cycle tone after a preroll | transistor_dbc, model_dbc, difference_db, the handover figures |
| logic | self-checking bench of the sequencer around the model, and the reset test of the RTL and the routed netlist, in Icarus | failures, unknown_outputs |
| flow | the stock OpenROAD flow on the sequencer, slow and fast corners with a 5 % derate | setup_slack_ns, hold_slack_ns, violations |
| fit | the model's block runs and fit alone (no row) | fitted terms and cell currents |
| noise | `.noise` of bias and csarray at codes 0x00, 0x80 and 0xFF (no row) | noise_XX_na, density_XX_pa |

The burst measures as follows. The zero level is the last sample of the 0x00 hold and the full
scale level the last sample of the closing 0xFF hold, and the line through them defines the LSB.
code_errors counts every pattern sample 1 LSB or more from its level, every sample of the last
four periods before ready more than 1 LSB from the 0x80 level, every sample that leaves that level
before ready, and every 0xFF sample after ready more than 0.5 LSB from full scale. Every sample
counts if ready never rises or if full scale on outp is not positive and within 10 % of 4 mA.
t_wake_ns runs from en to the last entry of the output into 0.5 LSB of full scale, sought in the
period of the first sample from which every later sample of the first 0xFF hold stays within that
band. power_mw is the mean power of vdda and vddd over the pattern, with the 502 µA reference
counted at vdda. The same command then makes the model's block runs at its corner, fits them,
runs the model on the same codes and prints model_rms_lsb, the RMS difference of the 64 settled
pattern samples (`python3 -m mersteer.burst --record FOLDER` repeats the comparison on a finished
run).

## The model

`model/mersteer_dac.sv` has the macro's logic pins and gives the two output currents as reals, so
you can drop it into your own SystemVerilog testbench (Icarus: `iverilog -g2012`, with
`rtl/sequencer.sv`, which it instantiates). On each latch edge every side takes the static level
of its cells that are on, each cell with its own fitted current, and adds a settling exponential,
a damped ring and a glitch per switching unit and per crossing of the 0x7F/0x80 boundary, after
the equations of "An Accurate DAC Modeling Technique Based on Wavelet Theory" (section III.B).
Each moved cell starts at its own handover time, fitted per cell and direction, and a step that
moves n of the 65 cells starts later by a fitted delay times 65 - n.
It reads its parameters from the file that `python3 -m mersteer.fit` writes in a run folder; pass
another with `+mersteer_dac_params=FILE`. `model/run.sv` is a runner that reads a code file and
writes the outputs, computed at each written instant, at a chosen number of points a period.

The fit's block runs hold the bias, the array, the 65 drivers and the clock buffer, whose ck
comes from ph3b at the pins as in the macro, so the fitted delay includes the clock path. The
static levels decide the settled samples, so the burst's model_rms_lsb checks them, and the
burst also prints model_periods_rms_lsb, the difference over whole periods, which checks the
timing and shape of each step. The same transient saves every switch gate, and the fit times
each moved cell's handover, the fall of its off-going gate through 0.75 vdd after the edge of
ph3b. It prints, for cells turning on and off, the span of the least-squares line of the 63
unary cells' times against decoder order (handover_trend_on_ps), their RMS spread about it
(handover_spread_on_ps), and the mean shift of the cells timed in smaller steps (unit, boundary
and half-scale steps) against the full-scale step (handover_shift_on_ps). The model takes each
cell's full-scale time and a delay per cell fewer than 65, the gates' slope times the share of
it that the output current follows (step_share, a fitted term). The dynamic terms are checked
by the tone bench. It plays a
64-sample, 9-cycle full-scale tone, after the same preroll that the sfdr bench gives the model,
to the fit's block and to the model fitted at the same corner, takes the period average of each
record less each code's static level, and compares the largest harmonic of the two residues.
The model must lie within 3 dB above and 1 dB below the transistors'. The handover level of
0.75 vdd was chosen on the tone bench's own records (`doc/failures/model_dynamics.rst`), so that
row does not check the level independently.

The burst, tone and sfdr benches fit the model at each corner on the same blocks, so their block
runs are the same to the last bit. The first run at a corner keeps them in `build/fit_runs`,
keyed by the corner's header, the kit files it names, the blocks' text, ngspice and the scripts
that write the decks, and a later run with the same key copies them and prints `cpu_s = 0.0`.
Mismatch samples and planted faults have keys of their own. `make signoff` empties the folder
first.

## Records

| What | Figure | Run |
|---|---|---|
| MOS in the whole macro | 3,572 (bias 88, csarray 728 with 84 dummies, decoder 465, clkbuf 54, swdrv 65 × 29, sequencer 352) | counted from the netlists of commit cd87f8b, which no later commit up to 1c50cff changes |
| Reference deck | 6.097 CPU seconds a copy, median of three rounds of 8 copies at once (`benches/reference.sp`, a ring of 21 kit inverters, 20 ns); the copies ranged from 4.93 to 9.44 s, against 4.40 to 5.07 s in the four runs before | `bash .ci/run` in a clean clone of 1c50cff, 2026-12-26 |
| CI wall time | 25 minutes on 8 cores: the test command took 1,426 s | the same run |
| CI CPU | 166.5 CPU-minutes (9,990 s, 1,639 reference units, 61 % of before) in the test command, 9,557 s (1,567 units) of them in the simulation runs of the table below | the same run |
| The same code again | the test command took 1,382 s and 163.0 CPU-minutes (9,780 s, 1,831 units at a reference of 5.342 s, 69 % of before), 9,326 s (1,746 units) of simulation; burst 316 units, sfdr 500, tone 281, release 205, cell 154, decoder 99, lin 93; about 24 minutes in all | `bash .ci/run` in a clean clone of cf79f13 (the fit's shared shapes passed through unit_design, the same figures), 2026-12-26 |
| The same code, third run | the test command took 2,014 s and 235.8 CPU-minutes (14,148 s, 2,319 units at a reference of 6.102 s, 87 % of before), 13,596 s (2,228 units) of simulation; burst 407 units, sfdr 621, tone 350, release 265, cell 208, decoder 132, lin 126; about 36 minutes in all | `bash .ci/run` in a clean clone of d6e1b91 (documents changed only), 2026-12-26 |
| The same code, fourth run | the test command took 1,955 s and 225.9 CPU-minutes (13,554 s, 1,925 units at a reference of 7.041 s, 72 % of before), 13,001 s (1,846 units) of simulation; burst 349 units, sfdr 515, tone 284, release 238, cell 154, decoder 95, lin 104; about 34 minutes in all | `bash .ci/run` in a clean clone of 998bdb5 (documents changed only), 2026-12-26 |
| Earlier runs of this work | 151.7 CPU-minutes (2,013 units, 75 %) in the run of 60d1138 and 166.2 to 166.9 CPU-minutes (2,165 and 2,216 units) in the runs of 362c728 and 1818345, at references of 4.52 to 4.61 s | `bash .ci/run` in clean clones, 2026-12-25 |
| CI before this work | 29 minutes; the test command took 1,751 s and 206.3 CPU-minutes (12,378 s, 2,672 units at a reference of 4.633 s) | `bash .ci/run` in a clean clone of 75f97a7, 2026-12-25, with the reference deck timed just before it on the same machine |

CPU of each bench, summed from the `cpu_s`, `fit_cpu_s` and `model_cpu_s` lines of each run's
log (ngspice's own CPU, read from the process at the end of each deck, or the subprocess's CPU in
the command benches), before and after this work. `python3 -m mersteer.cost` prints the same
table in CI. A reference unit is one copy of the reference deck timed at the benches' job count
just before the run, so the two runs compare across machines and loads. The aims are those of
"mersteer architecture" (Budgets, simulation cost), in seconds at the speed of the machine that
measured 201 CPU-minutes for the same benches, and in units at the reference of 4.633 s that this
machine read before this work, when it measured 206.3.

| Configuration | Part | Bench | Runs | Before, s | Before, units | Now, s | Now, units | Now/before | Aim, s | Aim, units |
|---|---|---|---|---|---|---|---|---|---|---|
| mersteer | rows | burst | 3 | 3,630 | 783 | 1,770 | 290 | 0.37 | 1,800 | 389 |
| mersteer | rows | sfdr | 33 | 2,562 | 553 | 2,759 | 453 | 0.82 | 1,000 with the fault | 216 with the fault |
| mersteer | rows | tone | 3 | 1,707 | 369 | 1,502 | 246 | 0.67 | 1,200 | 259 |
| mersteer | rows | release | 12 | 1,419 | 306 | 1,161 | 191 | 0.62 | 800 | 173 |
| mersteer | rows | cell | 12 | 888 | 192 | 787 | 129 | 0.67 | 600 | 130 |
| mersteer | rows | lin | 90 | 525 | 113 | 507 | 83 | 0.74 | 500 | 108 |
| mersteer | rows | decoder | 2 | 510 | 110 | 520 | 85 | 0.78 | 500 | 108 |
| mersteer | rows | pd | 3 | 115 | 25 | 109 | 18 | 0.72 | 800 for this group | 173 for this group |
| mersteer | rows | wake | 2 | 122 | 26 | 28 | 5 | 0.18 | 800 for this group | 173 for this group |
| mersteer | fault binary_gates_swapped | sfdr | 3 | 210 | 45 | 253 | 42 | 0.92 | in sfdr's | in sfdr's |
| mersteer | fault boost_wrong_enable | pd | 3 | 114 | 25 | 121 | 20 | 0.79 | 800 for this group | 173 for this group |
| csarray | rows | wake | 3 | 186 | 40 | 39 | 6 | 0.16 | 800 for this group | 173 for this group |
| all | | | 169 | 11,986 | 2,587 | 9,557 | 1,567 | 0.61 | 7,200 with logic, flow and pytest | 1,554 with logic, flow and pytest |

The logic and flow benches and the sequencer fault print no CPU figure. Their CPU, with
pytest's and the fits' own, is in the test command's but not in the table.

The test command cost 61 % of what it cost before, in reference units, against an aim of 60 %,
so `signoff/pending` still lists CI's cost with the benches that miss their budget. Read that
figure with care. The reference deck read 6.10 s a copy in that run, a third more than the 4.49
to 4.63 s of the four runs before on the same machine, and its copies spread from 4.9 to 9.4 s,
so the machine ran slower while it was timed. A second clean-clone run, of cf79f13, read
69 % at a reference of 5.342 s. The benches whose code did not change (lin, pd,
wake, decoder) read 9 to 18 % fewer units than in the run of 362c728, so judged by them the test
command would read about 68 % at that run's speed. In seconds it cost what it did in the two runs
of the day before (166.5 against 166.2 and 166.9 CPU-minutes), while lin and pd, unchanged, took
16 to 21 % more CPU than then.
A third clean-clone run, of d6e1b91, which changed only documents, read 87 % at a reference of
6.102 s, while lin, decoder, pd and wake, unchanged, took 39 to 71 % more CPU seconds than in the
run of 1c50cff, so a reference timed before the test command does not follow the machine's speed
through it. A fourth, of 998bdb5, also documents only, read 72 % at a reference of
7.041 s.

What was done, bench by bench: the burst was cut to a third (tanh edges on its phases, data and
enable, an 80 ps step bound, holds of three periods, an operating point solved with the logic
sources held, and a truncation tolerance of 14). The fits of the burst, tone and sfdr benches at
one corner run the same block runs to the last bit, so the first run of a corner keeps them and
the others copy them (six of nine nominal fits no longer simulate). The fit's cost function and
the model's latch edge run in half the time with the same figures to the last bit. The wake
bench bounds its step at 200 ps, the release bench takes tanh edges on ph1 and ph2 and a
truncation tolerance of 30 outside its fine span, and the cell and decoder benches gained
smaller savings. The sfdr bench stays above its aim: each mismatch sample needs a block transient
of its own, about 66 s, because with the nominal transient in its place the SFDR moved by up to
2.4 dB. What has been done and tried for each bench is in `doc/failures/` (the notes on the run
cost of each bench). The same deck costs up to 1.4 to 1.8 times more CPU on a busy machine than
on a quiet one, which the reference deck follows only in part, so the per-bench figures move by
about 10 % between runs.
Nothing has been cut: every row, corner, sample count and fault runs.

