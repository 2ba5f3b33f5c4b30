Termination with a p+ poly section
==================================

What failed
-----------

A series section of sky130_fd_pr__res_generic_po (48 ohm per square) at the vcmi end, 20 um wide with 58 licon contacts at each end, took 30% or 50% of each side. Neither holds 45 to 55 ohm at the corners (real part of one side at 1 GHz, schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 18

   * - Share of the section
     - tt
     - ss_cold
     - ff_hot
     - Crossings
   * - 30%
     - 50.00
     - 56.19
     - 42.27
     - 39.45 to 60.67
   * - 50%
     - 50.00
     - 56.02
     - 42.65
     - 39.31 to 61.19

Cause
-----

The p+ poly body moves +15.4% and -12.7% with the resistor corner, about as much as res_high_po, and its temperature coefficient (+0.89e-3/K) is too small to offset that at the corners. Its contacts, modelled separately by the kit (mrcp1, 145 ohm each at typical, 61 and 214 ohm at the resistance corners), add a spread of their own.

Fix
---

None. The termination stays res_high_po alone.
