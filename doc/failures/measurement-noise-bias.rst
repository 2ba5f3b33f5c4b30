Noise bench at the wrong input common mode
==========================================

What failed
-----------

The first noise testbench held vcmi at 0.9 V and vcmo at 0.6 V from fixed sources. It gave 13.1 dB at tt and a gm of 32.8 mS at 1.010 GHz, while the transconductor's own testbench gave a higher gm.

Cause
-----

The transconductor's input pair needs about 0.8 V of gate-source voltage, so at 0.9 V its tail was left about 0.1 V and ran starved. The bias block of the macro sets vcmi at 2 vdd/3, so the testbench did not measure the circuit as it runs in the macro.

Fix
---

The noise testbench was changed to set vcmi at 2 vdd/3 and vcmo at vdd/3, as the bias ladder then did at every corner, and so were the cmfb and transconductor_ac testbenches. At tt the estimate fell to 12.2 dB with a gm of 38.6 mS (bench noise, schematic). Since vcmi comes from a replica of the input device, the noise testbench takes vcmi and ign from the bias block itself.
