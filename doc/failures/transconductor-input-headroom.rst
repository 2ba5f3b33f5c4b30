Transconductor tail headroom at vcmi = 0.9 V
============================================

What failed
-----------

With the input common mode at 0.9 V, a DC sweep of the input pair (w=200, 7 mA tail, tt) put the common source at 0.11 V, too low for a 7 mA tail current source.

Cause
-----

nfet_01v8 at l=0.15 needs about 0.80 V of gate-source voltage at gm/Id of 12 and 0.85 V at 10. nfet_01v8_lvt is only about 80 mV lower at the same gm/Id.

Fix
---

The input common mode is raised to 1.15 V, which leaves the tail 0.31 V at tt. The input cascode gate follows the input common mode, so nothing else in the block depends on the exact value. The bias block has to supply vcmi at this level, preferably from a replica of the input device.
