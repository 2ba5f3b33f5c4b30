vcmi buffer out of headroom
===========================

What failed
-----------

Three buffers for the replica-derived vcmi failed in scratch system runs. An NMOS source follower left the PMOS current source above it 0.15 V at tt and would have needed its gate about 1.9 V above ground at ss_cold and 1.7 V. A flipped voltage follower with a PMOS pass device gave vcmi 1.35 V against a replica at 0.88 V at ff_hot, with its follower device in the triode region. An amplifier with a pfet_01v8 mirror driving the pass device found an operating point at ss_cold with vcmi at 1.68 V against a replica at 1.21 V.

Cause
-----

vcmi must reach 1.21 V at ss_cold, which leaves no room for an NMOS gate-source voltage below a 1.7 V supply. In the flipped follower the pass device needs little source-gate voltage at its 100 uA, which puts its gate, and the follower's drain, above vcmi. The amplifier's pfet_01v8 mirror needed 1.2 V of source-gate voltage at ss_cold, which left its input pair without range above about 1.3 V, so a high vcmi shut the amplifier off.

Fix
---

The amplifier's mirror is pfet_01v8_lvt. vcmi now follows the replica within 10 mV at tt, ss_cold and ff_hot, and the loop has more than 90 degrees of phase margin at every corner and crossing.
