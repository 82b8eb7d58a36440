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

Leakage in power-down
---------------------

The pd bench read 21.8 uA at ff against the 10 uA limit (pd, ff, 2026-12-24). The decoder drew
5.3 uA and the clock buffers 3.8 uA of it. In power-down every dynamic node is precharged, so
the static inverters after L1 and L2 hold their outputs low with 123 um of PMOS off, and every
clkbuf output is low with 86 um of output PMOS off. A 0.15 um pfet_01v8 leaks 53 nA/um at ff
(design/tables/leak.txt). Those PMOS are now pfet_01v8_hvt at the same sizes, which leak
0.07 nA/um there, and pd reads 1.0 uA at ff, nearly all of it from vdda. The weaker pull-up of
ck moved its rise from 20 to 66 ps after the fall of k3 at ss, which is still 19 ps ahead of the
fall of k1b. The decoder bench, now loaded by real drivers, gives errors 0 with droop_pct 2.8 at
ss and 4.9 at ff (decoder, ss and ff, 2026-12-24).

Latch clock too close to the L2 precharge
-----------------------------------------

Once the pipeline margins were printed as figures, ck rose only 19 ps ahead of the fall of
k1b at ss and 49 ps at ff (decoder bench, ss and ff, 2026-12-24), against the 50 ps that the
project's rows require. The ck NAND2 ran at a fanout of 7.5 to place ck after k3, and its
hvt output stage made the rise slower still. The NAND2's pull-down stack was widened from
3.36 to 5.04 um, which moves only the rise of ck. ck now rises 27 ps after k3 and 58 ps ahead
of k1b at ss (26 ps and 67 ps at ff), and the other margins are unchanged (decoder bench, ss
and ff, 2026-12-24).
