Decoder and clock buffer failures
=================================

Memory nodes pulled down by the gates they drive
------------------------------------------------

In the first cut each dynamic node drove the next level directly. A held-high L1 node
fell from 1.80 V to 1.09 V while the L2 stacks it gates discharged, because the channel
charge of seven 1.68 um gates couples back onto a floating node of similar size. The
worst droop was 47 % (benches/decoder.sp, tt, scratch ngspice run, 2026-12-24). L1 and
L2 now end in a static inverter with a weak PMOS keeper, as in domino logic, and L2
computes the row and column decodes from the true bits. The dynamic nodes then load only
their own inverter, and the droop fell to 10 % at tt and 16 % at ss.

Data launched while L2 still reads L1
-------------------------------------

The first clock chains (NAND2 and three inverters) put k2 about 0.2 ns behind ph2, so k2
was still high when d changed at the rise of ph3. The changing input shared charge from
the held L1 node into the stack, for a droop of 16 % at ss (benches/decoder.sp, ss,
scratch ngspice run, 2026-12-24). The k chains now have two stages with a large NAND2,
which the 50 ohm phase pins can drive, and the L1 foot sits next to the node, so an input
that changes after the foot is off cannot reach the node. The worst droop is now about
3 % at tt and ss.

Clock gaps
----------

With two-stage chains, k3b fell only 53 to 55 ps after k2 at ss and tt, against the
60 ps required, because the lightly loaded k3b chain is faster than the k2 chain. The k2
chain was made as strong as the k3 chain, which gives 75 ps at ss. The first ck chain
(NAND2 and five inverters, then NAND2 and three) rose 80 to 110 ps after k3 at ss, at or
after the fall of k1b. ck now comes from a two-stage chain whose NAND2 runs at a higher
fanout than that of k3, and it rises 37 ps (tt) and 45 ps (ss) after k3 falls.
