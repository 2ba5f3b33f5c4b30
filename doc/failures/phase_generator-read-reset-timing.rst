Phase generator read and reset late at ss_cold
==============================================

What failed
-----------

At ss_cold, read and reset lagged the windows by more than a slot. Bench phase_timing found six outputs in the wrong state mid-slot (sequence_errors 6), and reset fell only 59 ps before phi_ip rose. At tt the same clearance was 97 ps, and at the crossing of ss, 85 C and 1.7 V it was 49 ps with one sequence error.

Cause
-----

Read and reset were NOR3 gates of divider and counter bits followed by two inverters, with no clock edge in their path. Their edges came a latch, a gate and two heavily loaded inverters after a clock edge, while the windows come one inverter and two gates after it. When the read and reset gates of the switch bank were widened, the larger drivers made them later still, by more than a slot at the slow corners.

Fix
---

Read and reset now come from flip-flops of two differential latches clocked at the clock pins, read on clkp rising at the starts of slots 10 and 12 and reset on clkn rising at the starts of slots 13 and 15. Their data changes only while the master latch is opaque. Both edges of each are therefore clock edges, a latch and two inverters behind the pin, within 50 ps of the windows' own delay. The drivers were sized for the present switch bank (four 32 um gates and the local inverter on read, eight 32 um lvt gates on reset). In bench phase_timing, read and reset now clear each other and the windows by at least 220 ps at tt, 208 ps at ss_cold and 214 ps at ss, 85 C, 1.7 V, with no sequence error at the three corners and three crossings.
