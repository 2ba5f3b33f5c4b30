Switch bank metal1 below minimum area and via overlap
=====================================================

What failed
-----------

The first DRC of the drawn switch bank (``signoff run signoff/switch_bank.toml --only drc,lvs,pex``) found 303 met1.6 errors in Magic (101 m1.6 errors in the KLayout deck) at the bottom gate contacts of every multi-finger device, and 1800 via.5a errors at the via1 cuts on the diffusion strips.

Cause
-----

At l=0.15 the generator puts the gate contacts alternately at the top and the bottom of the fingers. The script joins the fingers with a poly bar at the top, so the metal1 pads of the bottom contacts were left alone, at 0.067 um² against 0.083 um². A via1 of 0.26 um on a 0.23 um metal1 strip has no metal1 beyond the cut in either direction.

Fix
---

A metal1 bar joins the bottom gate contacts of each device (in a two-finger device it grows away from the source strip that runs down to the ring), and each via1 on a strip carries its own 0.26 um metal1 patch, 0.03 um longer than the cut at both ends. DRC then found no error in either deck.
