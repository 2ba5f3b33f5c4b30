Phase generator gaps at ss_cold and at the hot slow crossing
============================================================

What failed
-----------

Bench phase_timing at ss_cold gave a gap of 4.7 ps from the fall of dump to the rise of phi_ip, against the plan's 5 ps. At the crossing of ss, 85 C and 1.7 V the gaps between windows were 30.1 to 30.6 ps and dump rose 42.1 ps after phi_qp fell, against 30 ps. At tt the gaps were 16.6 to 24.7 ps.

Cause
-----

The gap is the difference between the rising path of one window and the falling path of the previous one, each four stages long. In the first design the NOR3 merge was slow in both directions, and its NMOS-driven fall lay in the rising path while its PMOS-driven rise lay in the falling path. At 1.7 V the PMOS devices get faster with temperature and the NMOS devices slower, so the gaps of the windows grew from 8.3 to 8.5 ps at ss_cold to 30.1 to 30.6 ps at ss, 85 C, 1.7 V. The dump chain, sized separately, moved further than the windows.

Fix
---

The clock inverters got a strong pull-up (5.5 and 20 um), the NOR2 edge gates a weaker pull-down (1.15 and 6 um), the NOR3 merge of the windows a wider pull-down (3 and 17.3 um) and the window drivers a weaker pull-up (12.5 and 24 um), which balances the NMOS-driven and PMOS-driven delays of the two paths. The dump chain was then matched to the windows, with the dump NOR3 at 2.9 and 19 um and a smaller device for hold, te1 and te2 at 2.75 and 6.8 um, and the dump driver at 8.75 and 18.5 um. In bench phase_timing every gap now lies between 13.2 and 16.5 ps at tt, ss_cold and ff_hot, between 22.7 and 25.6 ps at ss, 85 C, 1.7 V, and between 10.3 and 12.9 ps at ff, -40 C, 1.9 V. The mean window width at tt rose from 232.8 to 235.5 ps, and the width mismatch at tt is 0.26 ps.
