Output node capacitance above a tenth of the leg at ff_hot
==========================================================

What failed
-----------

Bench output_node, with the transconductor and the switch bank extracted, gives Cp/Cs of 0.097 at tt, 0.088 at ss_cold and 0.104 at ff_hot, against the plan's 0.1 (project row output_node_ratio). At the crossings (``make crossings``) it reads 0.114 at ss, 85 C, 1.7 V, 0.110 at ff, 85 C, 1.7 V and 0.106 at ss with low resistance and capacitance.

Cause
-----

Cp is about 171 fF at ff_hot, and most of it (about 110 fF at 100 MHz) is the transconductor's own output capacitance: the drains of the wide folding sources and output cascodes that set its noise and linearity. At ff_hot the MIM capacitance is at its low end, so the leg at code 32 is only about 1.65 pF.

Fix
---

Not fixed, and no resize has been tried. Narrower output devices would lower Cp, but the folding sources are sized for their noise share, and ff_hot is the corner with the least noise margin (11.8 dB against 12 dB). The specification's rows that Cp acts on (untrimmed gain, image rejection and conversion gain) are met at every corner, so the row stays in ``signoff/pending`` with its figures.
