Transconductor diffusion metal on the wrong half of the strips
==============================================================

What failed
-----------

The first DRC of the bias rows found metal1 spacing errors (met1.2) along the diffusion strips of the narrow devices, where two pieces of metal1 on the same strip ended 0.01 um apart.

Cause
-----

The device generators draw metal1 over a chosen share of each source and drain strip. A negative share is anchored at the top of the strip and a positive one at the bottom, the reverse of what the script assumed, so the generator's metal1 lay in the opposite half from the script's via1. On the 5 um fingers of the signal rows the two pieces happened to overlap and merged into metal1 over the whole strip, which passed DRC but put each bar over the metal1 of the other terminal.

Fix
---

The script takes the negative share for the strips whose bar is above the row. Each strip now carries metal1 only over the 60% next to its own bar, as in the switch bank.
