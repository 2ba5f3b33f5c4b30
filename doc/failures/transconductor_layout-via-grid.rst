Transconductor via2 cuts lost off the manufacturing grid
========================================================

What failed
-----------

LVS of the drawn transconductor left the bias device xnpc with both its source and its drain unconnected, and vss short of one nfet_01v8 terminal. The metal2 bars and the metal3 risers were drawn, but the GDS held no via2 cut between them.

Cause
-----

The risers land in the middle of a device's metal2 bar, and for a finger width of 3.75 um that middle is at 1.0625 um from the row, which is not on the 5 nm grid. Rounding the two edges of the 0.28 um via2 square separately made it smaller than Magic's smallest via2, and Magic wrote no cut for it, without a warning.

Fix
---

The layout script puts the centre of every via stack on a 10 nm grid, so that its edges fall on the 5 nm grid. All cuts were then written and the device connected.
