Termination outside 45 to 55 ohm at the corners
===============================================

What failed
-----------

Bench termination_check reads 49.88 ohm per side at tt, 55.25 ohm at ss_cold and 43.97 ohm at ff_hot, against the project's row of 45 to 55 ohm at every corner. At the crossings (``make crossings``) it reads 41.85 to 58.08 ohm. For a while the row was bounded at 42.5 to 57.5 ohm to follow the resistor's spread; that eased a gate, and the row is back at 45 to 55 ohm with its misses listed in ``signoff/pending``.

Cause
-----

The termination is six res_high_po units in parallel on each side with no trim, so its resistance follows the resistor's process corner and its temperature coefficient. Most of the spread is process. Scratch runs of the termination alone give:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Condition
     - Low
     - Nominal
     - High
   * - Resistor corner at 27 C (low, typical, high)
     - 42.74
     - 49.88
     - 56.66
   * - Temperature at the typical corner (-40, 27, 85 C)
     - 48.74
     - 49.88
     - 51.23

The process moves the resistance by -14.3% and +13.6%, the temperature by -2.3% and +2.7%. The corners pair the high resistance with -40 C and the low resistance with 85 C, so the temperature takes about 1.4 ohm off each corner's process shift, and the spread between ss_cold and ff_hot (a ratio of 1.257) still exceeds the 1.222 of 45 to 55 ohm. Centring the nominal cannot help: the best nominal (50.27 ohm) misses both corners by 0.7 ohm.

A composite cannot hold 45 to 55 ohm over the specification's ranges either. Every resistor of the kit that the project may use moves in the same direction with the resistor corner, by at least 10% (n+ diffusion body 10%, p+ poly 13 to 15%, res_high_po 14%, metal1 15%, p+ diffusion 16%, local interconnect 20 to 22%, and the licon contacts of diffusion and poly 43 to 63%), so the crossings at 27 C with low or high resistance stay outside 45 to 55 ohm whatever the mix. Every one of them also has a positive temperature coefficient (res_high_po body +0.51e-3/K, n+ diffusion +1.42e-3/K, p+ diffusion +1.26e-3/K, p+ poly +0.89e-3/K, metal1 +3.18e-3/K); the only negative one in the kit is res_xhigh_po, which misbehaves in this ngspice. A larger temperature coefficient can offset the process at ss_cold and ff_hot, but it then adds to the process at ss, 85 C with high resistance and at ff, -40 C with low resistance. Three such composites are recorded in the notes on the diffusion, poly and metal1 sections.

Fix
---

Not fixed. The best figures are those of res_high_po alone, 43.97 ohm at ff_hot and 55.25 ohm at ss_cold. The match that a user relies on is held by the input-match row on the whole macro, which every corner meets with at least 1.7 dB to spare. Holding the resistor itself within 10% would take a trim of the termination (switched units with a code of its own), which needs pins or fuses that the macro does not have.
