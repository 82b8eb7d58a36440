Model output after power-down
=============================

When the model took a handover per cell, the clock feedthrough of a latch edge moved out of the
edge's stored glitch area and into a term that every stored edge adds. The power-down path
cleared each edge's steps and areas but kept its time, so the clock glitch of the last edge
still reached the output after en fell. The logic bench caught it in the first clean-clone CI
run of the new model (2026-12-25): outp and outn read 60 µA each right after en fell, where both
must be zero, and the run failed. The same run also failed at once on the logic bench's own
parameter file, which did not yet hold the handover terms that the model now requires.

Fix: clearing an edge now also forgets its time, so none of its terms reaches the output, and
the logic bench's hand-written parameters give every cell a zero handover. The logic bench
reads 0 failures, and the burst, sfdr and tone benches, in which en never falls after it rises,
gave the same figures before and after the fix.
