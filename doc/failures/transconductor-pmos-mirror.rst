Transconductor folding current 20% low
======================================

What failed
-----------

At tt with the outputs held at 0.6 V, the folding sources carried 3.5 mA instead of 4.3 mA, and the outputs sank 0.73 mA that the common-mode feedback could not supply.

Cause
-----

The reference PMOS was a plain diode, with a source-drain voltage near its 1 V source-gate voltage, while the folding device sat at 0.45 V. Channel-length modulation at l=0.15 made the difference.

Fix
---

The reference PMOS is cascoded by a replica of the output cascode with its gate on vpc, so its drain sits at the folding-node voltage. The folding current then followed the reference to within 2% at tt.
