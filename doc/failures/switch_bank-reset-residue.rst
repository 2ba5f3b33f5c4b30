Incomplete reset of the legs
============================

What failed
-----------

With the first read and reset gates (nfet_01v8 w=8 with pfet_01v8 w=16), the gain of the large codes was too high and the trim range too small. With an ideal transconductor in a scratch testbench, code 32 read 0.9 dB above the charge-sampling formula for its measured leg capacitance, and lowering the ADC capacitance to 10 fF added another 1.5 dB, while code 0 read 1.5 dB below the formula.

Cause
-----

The gates measure about 100 ohm near vcmo and 220 ohm at 0.8 V, so a 2 pF leg is left with several percent of its charge after the 500 ps reset. That residue is added to the next frame's integration, which makes the leg an IIR integrator. The boost grows with Cs, so it lifts code 32 and compresses the trim range.

Fix
---

The reset gates are nfet_01v8 w=32 with pfet_01v8 w=64 (50 ohm near vcmo) and the read gates nfet_01v8 w=32 with pfet_01v8 w=32, with larger local inverters and phase generator drivers. Untrimmed gain at tt fell from 23.9 dB to 22.3 dB, and image rejection rose from 28.6 dB to 31.2 dB (bench main, tt, schematic).

Those reset gates were later replaced by an nfet_01v8_lvt alone (failure note "Trim range held back by the reset transmission gates").
