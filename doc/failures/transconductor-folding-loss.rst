Transconductor Gm lost at the folding node
==========================================

What failed
-----------

The first cut gave 12.8 mS per side at 1.01 GHz (13.1 mS at 1 MHz) against an input gm of 45.6 mS, in a scratch AC run at tt with the outputs held.

Cause
-----

The folding source (pfet_01v8 l=0.15) ran in triode with a drain conductance of 7.4 mS, and the input device added 2.6 mS, against 7.3 mS at the source of the output cascode. Only 55% of the signal current reached the output.

Fix
---

The folding source moved to l=0.25 and w=400 with 0.2 V of degeneration, an NMOS cascode was put on each input drain, and the input moved to l=0.18. The testbench transconductor_ac then reads 19.3 mS at tt. The remaining 19% loss is split about evenly between the input drain conductance and the folding node.
