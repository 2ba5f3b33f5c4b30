Transconductor bias pmos fed through its well
=============================================

What failed
-----------

LVS of the drawn transconductor refused the layout with "the device at (15.725, -248.7) reaches the rest of its net only through the well or substrate", a finger of the pref diode xppr in the pmos bias row.

Cause
-----

The vdd line under the pmos bias row was drawn across the block only as far as the vss rails, 2 um short of the vdd rails, so the sources and the well ties of the pref mirror were joined to vdd only through the n-well of the neighbouring devices.

Fix
---

The line now reaches the vdd rails on both sides and LVS matched.
