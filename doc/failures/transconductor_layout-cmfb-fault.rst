Common-mode loop failure reported as a bench error
==================================================

What failed
-----------

With the error amplifier's inputs exchanged in schematic and layout (the planted fault ``tests/faults/cmfb_swapped_inputs.patch``), the cmfb bench on the extracted block stopped with "loop gain is below 0 dB at 1e+03 Hz" and exit status 1. signoff takes a command that fails as an error of the bench, not as a missed row, so the fault could not be caught by the row cmfb_stability.

Cause
-----

``tools/cmfb_loop.py`` raised the same exception for a loop that is dead, positive or never crosses 0 dB as for a missing or garbled simulation, and exited with an error in every case.

Fix
---

The three findings about the circuit are now their own exception. The script names the load and the reason, prints the margin of any load that has one, and prints no worst phase margin, so the row is judged as not met. A simulation that fails or gives no data still ends the script with an error. Unit tests cover both orders of the worst load, a positive and a dead loop, and the bench with a failed loop.
