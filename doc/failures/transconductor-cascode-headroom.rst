PMOS cascode gate below ground at ss_cold
=========================================

What failed
-----------

With the output cascode at l=0.22 and w=120, scratch runs of transconductor_ac at ss_cold gave iip3_core_dbm of -2.3 dBm (0.2 dBm at tt), with the folding source 85 mV from its triode region.

Cause
-----

At ss, -40 C and 1.7 V the cascode needs about 1.3 V of source-gate voltage at 1.6 mA, more than the 1.15 V left between the folding-node target and ground. vpc cannot follow below its sink's saturation voltage, so the folding node rose to about 1.38 V and squeezed the folding source.

Fix
---

The cascode moved to l=0.2, which lowers its source-gate voltage at ss_cold, and the vpc branch is left to settle at its floor there (about 0.08 V). iip3_core_dbm at ss_cold is now -0.5 dBm.
