Noise source temperature
========================

What failed
-----------

The first noise testbench set its two 50 ohm source resistors to 290 K with the instance parameter ``temp=16.85``. In ``.noise`` they made noise as at 317 K. A lone 50 ohm resistor checked against 4kTR read 317 K with ``temp=16.85``, 327 K with ``temp=27`` and 340 K with ``temp=16.85`` and ``tnom=50``, at any circuit temperature. A source that is 9% too noisy makes the noise figure read low by about 0.4 dB, because the source band is the reference of every share.

Cause
-----

This ngspice (ngspice-45) adds the nominal temperature in degrees Celsius to an instance temperature when it evaluates resistor thermal noise. A resistor without an instance temperature makes the correct noise at the circuit temperature, and ``dtemp`` also works, but only relative to the circuit temperature, which differs at each corner.

Fix
---

The source resistors are noiseless (``noisy=0``) and the testbench writes the AC transfer from the source EMF to the differential output current. The post script puts in the source noise as 4 k x 290 K x 100 ohm times that transfer squared. With the source resistors noisy at the circuit temperature for one check run, their ``.noise`` contribution matched the same expression at that temperature within 0.1% from 1 MHz to 40 GHz.
