Transconductor outputs late after power-up
==========================================

What failed
-----------

In the first bias_startup run of the redesigned block at tt, vcmi settled in about 70 ns, but the outputs sat near ground until about 500 ns, overshot to 1.43 V at 600 ns and came within 50 mV of vcmo only after 784 ns.

Cause
-----

As the inputs rise to vcmi, the coupling units lift the gates of the folding sources by about 0.4 V, which turns the folding sources off. The gates recovered through 20 kohm, and the gpb line could pull the charge of ten coupling units down with only 100 uA. Meanwhile the integrating controller wound ctl down to ground, and once the folding sources came back the outputs overshot until the controller's 12 pF had recharged from the amplifier's 20 uA.

Fix
---

The gate resistors went to 5 kohm, the gpb replica to 200 uA, the controller's zero to about 20 MHz (4 pF), and xclp holds ctl about 0.3 V above ground. startup_ns is now 353 ns at tt, 486 ns at ss_cold and 160 ns at ff_hot. It is still set by the gate recovery, and the plan's few tens of ns is not met.

Later attempts
--------------

With the block drawn and simulated extracted, bench startup (supply ramp, no initial conditions) gives a gain settled 410 ns after the ramp at tt, 584 ns at ss_cold and 210 ns at ff_hot, against the project's 200 ns. Gate resistors of 1 kohm in place of 5 kohm brought bench bias_startup to 312 ns at ss_cold, but the noise figure at ff_hot rose from 11.8 to 12.1 dB, past the specification's 12 dB, so the resistors stayed at 5 kohm. The row stays in ``signoff/pending`` with these figures. A recovery path that conducts only while a gate is displaced far from its bias (and is silent in operation) is the next direction; it has not been tried.
