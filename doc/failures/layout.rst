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
