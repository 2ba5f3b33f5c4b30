Switch bank dump gate shorted to the substrate strap
====================================================

What failed
-----------

The first extraction of the drawn switch bank (``signoff extract signoff/switch_bank.toml switch_bank``) refused the layout because the ports vss and dump were shorted, on the net of the substrate. Every dump finger had its gate on vss.

Cause
-----

The metal1 strap over the bottom guard rings of the integration row was drawn as one piece across the whole row. The dump switch sits on the axis of the row, and the metal1 pad of the bottom gate contact of its lowest finger lies on the line of that strap.

Fix
---

The row strap stops 0.70 um on either side of the axis, and a short metal1 jog on each side joins it to the dump switch's own guard-ring strap below the gate contact. LVS then matched. The planted layout fault of ``signoff/switch_bank.toml`` draws the strap in one piece again.
