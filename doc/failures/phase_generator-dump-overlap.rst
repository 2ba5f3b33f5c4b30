Phase generator dump overlapping phi_ip
=======================================

What failed
-----------

At tt, dump fell 15 ps after phi_ip rose at the start of the frame, and rose 24 to 46 ps after phi_qp fell at the end of slot 7, while the gaps between phases were 14 ps.

Cause
-----

Dump is the merge of two clocked terms and a hold level in a NOR3, whose PMOS stack holds a node between the devices of the two clocked terms. The edge that switches the lower device also charges that node, and the phases, whose merge inputs are tied low, have no such node. The first cut also sized the dump chain for a lighter load than the one the testbench presents.

Fix
---

The term that opens dump (te1) is on top of the stack, so the rising edge of dump sees no stack node. The term that closes it (te2) has a wider pull-down, the dump merge and driver are scaled to the dump load, and both dump terms have equal sizes so that clkp and clkn carry equal loads. Both dump gaps now lie within 5 to 30 ps at tt, ss_cold and ff_hot.
