Layout failures
===============

Switch drain columns without local interconnect
-----------------------------------------------

The first drawing of the array placed the licon and mcon cuts of every switch pair but drew
the local interconnect only over the outp and common columns. The outn column of each pair
had its contacts and nothing joining them. ``signoff run signoff/csarray.toml --only drc,lvs``
(2026-12-24) reported 258 mcons not covered by li (ct.4) in the KLayout deck, the same 258 as
li below the minimum area (li.6) in Magic, and an LVS mismatch in which outn lacked 129
nfet_01v8_lvt drains. The switch pair now draws all three li columns, and the next run passed
DRC in both tools and matched all 728 devices and 136 ports.

Gate lines kicking the bias rails
---------------------------------

The first drawing ran vbn and vbc as met1 rails along every row. Every met2 gate track crossed
them in each row it passed, met3 lanes ran straight over them, and the n gate contacts and
feeds sat 0.48 um above the vbc rail while the p ones sat 1.1 um above it. When all 63 unary
cells stepped together, every p line rose and every n line fell, and the unequal coupling
left a net charge on the bias. A transient with the extracted array (tt, 2026-12-24) showed
vbc jumping by -104 mV on an up-step and +200 mV on a down-step, and vbn moving by +7 mV
then -4.5 mV with a 3 ns recovery. The output drifted by 2 to 3 % of full scale over the
next period, five to ten times the settling limit. The schematic had only grounded wire
estimates, so nothing showed before the layout existed.

The rows were redrawn so that no gate wire sees a bias rail:

- vbn runs in li over the LSB devices (each device draws its own piece), and vbc runs on the
  cascodes' gate poly, which is carried across the gaps between them.
- A met1 vssa shield covers each row from the tap up to just below the gate feeds. met1
  bridges over the left ring dummy join the rails to their met2 straps, and a met2 vssa
  guard track beside the first slot column screens the gate tracks from the bridges.
- p and n of each cell run as a pair mirrored about the slot centre, p on the left and n on
  the right. Both gate contacts of a switch pair sit at one height as mirror images, with the
  p feed running left and the n feed right.
- Each lane pair exchanges its heights near its middle (the lower line on a met2 jog, the
  upper one over it on met4), so p and n spend the same length next to each output rail. 58
  of the 64 pairs swap. The six short pairs at the centre find no free met2 place between
  two vssa straps and run straight, in alternating order.
- The outn and outp rails are 0.8 um wide and 0.5 um apart instead of 0.9 um and 0.3 um.

The table sums the coupling capacitance of the netlists from
``signoff extract signoff/csarray.toml csarray`` (2026-12-24) by net group. P is every
p<k> line and pb1, pb0, N every n<k> line and nb1, nb0. The c nets are the switch-pair
common nodes and the s nets the source-cascode nodes.

==========  ==========  ==========
Pair        Before, fF  After, fF
==========  ==========  ==========
P to vbn    59.4        0.7
N to vbn    64.7        0.6
P to vbc    27.6        0.6
N to vbc    72.1        0.8
c to vbn    0.0         0.0
c to vbc    22.3        10.0
s to vbn    38.7        38.2
s to vbc    48.3        20.3
P to outp   47.2        51.0
N to outp   52.7        47.7
P to outn   84.7        50.3
N to outn   52.5        55.2
outp, outn  93.9        74.9
==========  ==========  ==========

What remains between the gate lines and the outputs comes from the switch pair itself, whose
p gate lies beside the outp drain column and whose n gate lies beside the outn one (about
0.05 fF for each cell on outp and 0.07 fF on outn). Cell by cell, p and n now differ by at
most 0.44 fF on either output, against up to 1.05 fF with straight lanes. The s nets stay close
to vbn because the LSB devices' drain contacts lie next to their own gates. The array keeps
its 111.6 x 94.2 um.

Note that the bias rails now have resistance. The vbc poly is about 9 kohm from end to end of
a row (48.2 ohm per square, 0.5 um wide) and the vbn li about 1.5 kohm (12.8 ohm per square,
0.8 um wide), against tens of ohms on met1. signoff extracts capacitance only for this cell,
so the simulated netlist does not include them.

Shield too close to other met1
------------------------------

The first shield reached 0.21 um below the gate feeds and 0.14 um from the bias bridges.
It is wider than 3 um, so ``signoff run signoff/csarray.toml --only drc,lvs,pex,faults``
(2026-12-24) reported 275 m1.3ab errors in the KLayout deck and 1172 met1.3b errors in Magic
(0.28 um from wide met1). The shield now stops 0.28 um short of both.

vbc in li beside the cascode drains
-----------------------------------

vbc was first drawn as an li rail 0.28 um wide between the cascodes' source and drain
contacts. The drain contacts belong to the c nets, 0.17 um away, and c to vbc rose from
22.3 fF to 39.2 fF (extraction, 2026-12-24). A rail of 0.17 um placed against the source
contacts gave 32.3 fF. vbc now runs on the cascode gate poly, which gives 10.0 fF.

Gate tracks next to the bias bridges
------------------------------------

The met1 bridges and 0.28 um of li between them and the shield are not shielded. The p track
of cell 56, the first gate track of the first slot column, took 0.65 fF to vbn there, and P to
vbn read 1.6 fF against 0.5 fF for N (extraction, 2026-12-24). A vssa met2 guard track now
runs beside the first column, and no gate track is placed to its left. P to vbn is 0.7 fF.

Open ends after the lane swap
-----------------------------

The first lane swap exchanged the heights of the two lines but left the far column's via2s at
the old heights. ``signoff extract`` (2026-12-24) refused the layout with 453 nets against 395
in the schematic and one switch gate missing on many p and n ports. The far column's tracks
now take the exchanged heights whenever a pair swaps.

A small li.3 error (the poly contact of the vbc rail 0.145 um from the s-node li) and a
via1 beyond the top of the vbn strap (m2.4) showed in the same kind of run and were moved.
