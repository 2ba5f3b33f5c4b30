Termination with a metal1 section
=================================

What failed
-----------

A series line of sky130_fd_pr__res_generic_m1, 2 um wide, at the vcmi end took 30% or 50% of each side, with 0.1 fF per um of estimated line capacitance. It holds the three corners but widens the spread at the crossings well beyond that of res_high_po alone (real part of one side at 1 GHz, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 18

   * - Section
     - tt
     - ss_cold
     - ff_hot
     - Crossings
   * - res_high_po alone (today)
     - 49.88
     - 55.25
     - 43.97
     - 41.85 to 58.08
   * - 15 ohm of metal1, 237 um long
     - 50.00
     - 52.57
     - 45.72
     - 39.23 to 61.53
   * - 25 ohm of metal1, 395 um long
     - 50.00
     - 50.71
     - 46.82
     - 37.46 to 63.70

Cause
-----

Metal1 has a temperature coefficient of +3.18e-3/K and moves about 15% with the resistor corner. The section meets the corners only because each corner pairs the resistor's high corner with -40 C and its low corner with 85 C, so the temperature offsets the process. At ss, 85 C with high resistance it reads 63.7 ohm, and at ff, -40 C with low resistance 37.5 ohm. The line is also 0.4 mm long on each side.

Fix
---

None. The termination stays res_high_po alone.
