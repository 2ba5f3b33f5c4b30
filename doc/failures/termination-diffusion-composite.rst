Termination with an n+ diffusion section
========================================

What failed
-----------

Part of each side was moved from res_high_po into a series section of sky130_fd_pr__res_generic_nd at the vcmi end, to hold the input resistance within 45 to 55 ohm at the corners and at the crossings. Every figure is the real part of the input impedance of one side at 1 GHz on the schematic, with the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 16 10

   * - Side of 50 ohm at tt
     - tt
     - ss_cold
     - ff_hot
     - Crossings
     - Added C
   * - res_high_po alone, six units (today)
     - 49.88
     - 55.25
     - 43.97
     - 41.85 to 58.08
     - 0
   * - 25 ohm of diffusion body, no contacts
     - 50.00
     - 52.54
     - 46.55
     - 41.49 to 58.79
     - 19 fF
   * - 15 ohm of diffusion, 10 um wide, 28 licon contacts at each end
     - 50.00
     - 61.47
     - 40.29
     - 38.24 to 64.49
     - 8 fF
   * - 25 ohm of diffusion, 40 um wide, 117 licon contacts at each end
     - 50.00
     - 54.47
     - 45.23
     - 40.62 to 60.26
     - 48 fF

The last variant holds the three corners with 0.2 ohm to spare at ff_hot, but widens the spread at the crossings, adds 48 fF to each pin and leaves half of each side as diffusion. On the whole macro it moves the worst S11 from -12.15 to -11.90 dB at tt, from -11.71 to -11.53 dB at ss_cold and from -12.17 to -11.99 dB at ff_hot (bench input_match), and the noise figure at ff_hot from 11.82 to 11.71 dB (bench noise), because the termination loses less signal at 45.2 ohm than at 44.0 ohm. It was not adopted.

Cause
-----

The diffusion body alone moves only 10% with the resistor corner and has a temperature coefficient of +1.42e-3/K, three times that of the res_high_po body, so at ss_cold, where the corner pairs high resistance with -40 C, and at ff_hot, where it pairs low resistance with 85 C, the two effects cancel. The kit's subcircuit models the body only, and each contact to n+ diffusion is a separate model (mrcn) of 182 ohm that moves to 104 and 296 ohm with the resistor corner. The contacts that a real section needs therefore bring back a larger spread than the section removes. At the crossings where the corner and the temperature push the same way (ss, 85 C, high resistance and ff, -40 C, low resistance) the larger temperature coefficient widens the spread.

Fix
---

None. The termination stays res_high_po alone, as the specification describes it.
