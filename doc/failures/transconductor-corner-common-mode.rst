Transconductor output common mode lost at ss_cold and ff_hot
=============================================================

What failed
-----------

The testbench transconductor_ac reads vout_cm = 0.088 V at ss_cold and 1.285 V at ff_hot against vcmo = 0.6 V, and the cmfb bench finds no 0 dB crossing at ss_cold.

Cause
-----

The correction current spans about 0 to 0.4 mA per side. At ss_cold and 1.7 V the vpc and pbias sinks run out of drain voltage (vpc 0.08 V, pbias 0.16 V), the output cascode carries 0.48 mA instead of 1 mA, and the outputs are left 0.5 mA short per side. At ff_hot the tail runs 5% low and the outputs get 0.33 mA too much. Halving the density of the NMOS mirrors did not help.

Fix
---

Not fixed. The loop needs a correction range of about 0.6 mA per side, a reference for the tail whose drain voltage matches the tail's, and a vpc generator that still works when the cascode source-gate voltage reaches 1.15 V at ss_cold and 1.7 V.
