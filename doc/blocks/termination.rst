Termination
===========

The termination matches the 100 ohm differential source with a shunt res_high_po resistor of 50 ohm from each RF pin to vcmi, which also sets the DC level of the transconductor's input gates (about 1.1 V at tt). Each side is six units (w=5.73 l=4.0) in parallel, because the heads of one unit alone come near 60 ohm. A unit is about 300 ohm, 58.8 ohm of heads and 241 ohm of body. Each pin carries 15 fF of estimated wiring. The subcircuit is ``termination`` in ``spice/termination.spice``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Function
   * - rfp, rfn
     - input
     - RF pins, AC-coupled from the source on the testbench
   * - vcmi
     - input
     - Input common mode from the bias block
   * - vss
     - supply
     - Substrate of the resistors

Resistance
----------

Bench termination_check drives one pin at 1 GHz with vcmi and the other pin held, and prints the real part of the input impedance of that side (schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Corner or crossing
     - Ohm
   * - tt
     - 49.88
   * - ss_cold
     - 55.25
   * - ff_hot, and ff at 85 C and 1.7 V
     - 43.97
   * - ss, 85 C, 1.7 V, high resistance
     - 58.08
   * - ff, -40 C, 1.9 V, low resistance
     - 41.85
   * - ss, 27 C, low resistance and capacitance
     - 42.66
   * - ff, 27 C, high resistance and capacitance
     - 56.77

The project's row asks for 45 to 55 ohm at every corner and 47.5 to 52.5 ohm at tt. The corners ss_cold and ff_hot miss it, and so do the crossings. The spread is mostly the resistor's process corner (-14.3% and +13.6% at 27 C), with -2.3% and +2.7% from temperature between -40 and 85 C. No composite of the kit's resistors holds 45 to 55 ohm over the specification's ranges, because each of them moves by at least 10% in the same direction with the resistor corner and each has a positive temperature coefficient. The analysis and three composites are recorded in the failure notes "Termination outside 45 to 55 ohm at the corners", "Termination with an n+ diffusion section", "Termination with a p+ poly section" and "Termination with a metal1 section".

Noise
-----

The termination's thermal noise is folded with the source's (bench noise, an estimate from ``.noise``). Its share of the noise factor is 2.22 of 11.20 at tt (NF 10.49 dB) and 3.02 of 15.20 at ff_hot (NF 11.82 dB).

Input match
-----------

The source sees the termination in parallel with the transconductor's input, its gates and the coupled gates of the folding sources and sinks with their MIM bottom plates. The match is therefore judged on the whole macro at its pins, by bench input_match. The bench is an AC analysis of the macro in the shared fixture, with 50 ohm and 100 pF in series with each pin, a 1 V differential source and the code at 32. The clocks are held with clkp high and clkn low, so the switches hold one state and the input sees the transconductor, which the switching does not reach.

The operating point must hold the dividers in a defined state. With clkp high five latches are opaque, and gmin stepping settles them at mid-rail with every switch open. The bench therefore pulls their storage nodes through 2 kohm into the state that the transient benches start in (slot 14, dump and reset on). The pulls overcome the latches' keepers, and carry under a nanoampere once the latches agree with them. The bench prints no figure unless dump is on and every window off.

The differential impedance Zd is the pin voltage v(rfp) - v(rfn) over the differential current, half the difference of the currents into rfp and rfn, taken at the pins inside the coupling capacitors. S11 = (Zd - 100)/(Zd + 100), against the 100 ohm differential source. With 50 ohm from each pin to ground in place of the macro the bench reads Zd = 100.0 ohm and S11 below -290 dB, and with 100 ohm it reads -9.54 dB, the reflection of 200 ohm. The specification's band is swept from 0.5 to 1.1 GHz in 10 MHz steps.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12

   * - Figure (bench input_match, code 32)
     - tt
     - ss_cold
     - ff_hot
   * - Worst S11 from 0.5 to 1.1 GHz (dB), at 1.1 GHz
     - -12.15
     - -11.71
     - -12.17
   * - S11 at 0.5 GHz (dB)
     - -18.63
     - -17.84
     - -17.54
   * - S11 at 1.0 GHz (dB)
     - -12.91
     - -12.45
     - -12.86
   * - Zd at 1.0 GHz (ohm)
     - 79.9 - j36.3
     - 85.1 - j42.8
     - 73.2 - j29.7

The project's row holds the worst S11 to at most -10 dB at every corner. The transconductor and switch bank are extracted and the other blocks schematic. At the five crossings of ``tests/cases/crossings.toml`` the worst S11 lies between -12.11 and -11.46 dB, the latter at ss, 85 C and 1.7 V with high resistance, where the termination reads 58.1 ohm.

The state of the outputs moves the input impedance by a few ohm. At 1.010 GHz and tt the bench's state (dump on) gives 79.6 - j36.6 ohm and -12.83 dB, a window on (phi_ip, dividers in slot 4) gives 79.2 - j36.4 ohm and -12.80 dB, and every switch open with the dividers at mid-rail gives 77.2 - j33.2 ohm and -13.02 dB.

The bench was checked once against the main transient at tt (1.010 GHz at -30 dBm, code 32), with the pin voltages and the source currents saved. The 1.010 GHz component fitted over 150 to 250 ns gives Zd = 78.7 - j36.5 ohm and S11 = -12.71 dB, against 79.6 - j36.6 ohm and -12.83 dB from the AC bench at the same frequency. Four windows of 25 ns within that record read 78.3 to 79.2 ohm for the real part.
