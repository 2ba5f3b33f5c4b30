Phase generator enable margins at the crossings
===============================================

What failed
-----------

Bench phase_timing at the crossing of ff, -40 C and 1.9 V gave an enable margin of 53.6 ps, because gqpb changed 54 ps after the clock edge at its edge gate. At the crossing of ss, 85 C and 1.7 V it gave 48.1 ps, because hold rose 48 ps before te1 fell at the end of slot 8. The plan asks for 60 ps.

Cause
-----

The enables come one latch and one gate after a clock pin, while the clock reaches the edge gates through one inverter, so at a fast corner the enables move early in their slot. q2 carried less load than q1, so the enables read from it (gqnb, gqpb) were the earliest. Hold came through an OAI221 whose five wide PMOS drains loaded its output, so it was slow at the slow corners, and its wide inputs also slowed q1 and q2b.

Fix
---

The enable gates were made weaker (NAND2 1 and 2 um for gipb and ginb, 0.7 and 1.4 um for gqnb and gqpb), which moves the enables towards the middle of their slot at ff. The OAI221 now has one pull-up width for each branch: only the q1 branch, which switches while hold matters, is wide (12 um), and the other two are 2 um. Its pull-down (3.4 um) is narrow enough that hold does not rise too soon after te1 at ff. Hold drives a small device at the supply end of the dump NOR3. The least enable margin is now 92.7 ps at tt, 84.7 ps at ss_cold, 74.1 ps at ff_hot, 62.5 ps at ss, 85 C, 1.7 V (hold against the fall of te1) and 63.6 ps at ff, -40 C, 1.9 V (hold against the rise of te2).
