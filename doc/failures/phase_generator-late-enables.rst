Phase generator enables at the edge of their slot
=================================================

What failed
-----------

In the first cut, at tt, the enable of phi_in settled 28 ps before the clock edge that opens its window, and phi_in came out 145 ps wide against 184 ps for the other phases. The enable of phi_ip moved 7 ps before the next clock edge.

Cause
-----

The divider latches were single-ended, with the true output two inverters behind the pass gate, and a three-inverter delay line followed them. The latch alone took 190 ps from the clock at tt, so the enables arrived near the end of their slot instead of its middle.

Fix
---

The divider latches are differential, so both outputs sit one inverter behind the pass gates, the delay line is gone, and the latches take their clock from the pins, one inverter ahead of the edge gates. Every enable now clears its clock edges by at least 75.0 ps at tt and 64.5 ps at ss_cold.
