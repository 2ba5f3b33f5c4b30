Termination outside 45 to 55 ohm at the corners
===============================================

What failed
-----------

Bench termination_check reads 49.9 ohm per side at tt, 55.3 ohm at ss_cold and 44.0 ohm at ff_hot (CI run of the drawn core), against the project's row of 45 to 55 ohm at every corner. At the crossings (``make crossings``) it reads 41.8 to 58.1 ohm. For a while the row was bounded at 42.5 to 57.5 ohm to follow the resistor's spread; that eased a gate, and the row is back at 45 to 55 ohm with its misses listed in ``signoff/pending``.

Cause
-----

The termination is six res_high_po units in parallel on each side with no trim, so its resistance follows the resistor's process corner and its temperature coefficient, which together move it by more than 10%.

Fix
---

Not fixed. A trim of the termination (switched units, or a code shared with the production trim) or a resistor that spreads less would hold it; neither has been designed or simulated.
