Phase generator hold margin at ss_cold
======================================

What failed
-----------

At ss_cold the hold level, which keeps dump high across the slot edges from 8 to 15, rose 53.8 ps before te1 fell at the end of slot 8 and fell 48.5 ps before te2 fell at the end of slot 15. The enable of te2 in slot 10 cleared its clock edge by 61.6 ps. The plan asks for 60 ps.

Cause
-----

The frame latches were of minimum size and took about 250 ps from the LO edge at ss_cold, so m2b and s2b reached the hold and dump enable gates at the start of the next slot instead of inside the masked one. The rise of hold followed m2b, and the enable of te2 followed s2b. The falling edge of hold came through a weak PMOS branch of the OAI221.

Fix
---

The frame latches were widened (pass gates 1 and 2 um, output inverters 2 and 4 um) with stronger frame clock buffers, and the PMOS of the OAI221 went from 14 to 18 um. The smallest enable margin at ss_cold is now 64.5 ps, and every enable clears 60 ps at tt, ss_cold and ff_hot.
