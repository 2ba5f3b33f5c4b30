Transconductor input drains shorted between the pair and its cascodes
=====================================================================

What failed
-----------

The first LVS of the drawn transconductor (``signoff run signoff/transconductor.toml --only drc,lvs,pex``) found 38 nets in the layout against 39 in the schematic. One layout net held the drains of both input devices and the sources of both input cascodes, so dinn and dinp were one net.

Cause
-----

dinn and dinp run as two metal2 buses between the input-cascode row and the input-pair row. On the left half the cascode's metal3 drop ends on the upper bus and the pair's riser on the lower one, so they never meet. The right half is the mirror image with the two devices exchanged, so there the cascode's drop (to dinp, the lower bus) and a riser of the pair (to dinn, the upper bus) passed each other 0.18 um apart and overlapped over the height between the buses.

Fix
---

The cascodes' source drops were moved onto the x positions of the pair's risers of the same net, so that the two always land on the same bus at the same place, and LVS then matched.
