Common-mode loop bench without its integrating load
===================================================

What failed
-----------

The cmfb bench gave the same loop gain with the integrating load (1.8 pF per output through a switch) and the dumping load. With the redesigned block both loads read 49.7 and 51.0 degrees at tt, each crossing near 370 MHz, and a scratch run with 10 pF directly on the outputs did change the loop gain.

Cause
-----

The switch of the integrating load in ``tools/cmfb_loop.py`` had its pins in the wrong order (drain on the output, gate on the leg, source on vdd), so the leg capacitor hung on a gate and never reached the output. The first cut's finding that the loop was blind to its load (the note on the common-mode gate lines) came at least in part from this bench fault.

Fix
---

The switch now joins the output (drain) and the leg (source) with its gate on vdd, and a unit test checks the pins of both loads. At tt the integrating load then crosses at 42 MHz and the dumping load at 244 MHz.
