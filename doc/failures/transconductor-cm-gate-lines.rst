Transconductor common-mode loop blind to its load
=================================================

What failed
-----------

The cmfb bench gave the same loop gain with the integrating load (1.8 pF per output) and the dumping load (0.1 pF), with a pole near 10 MHz in both, and an open-loop check showed about 1 pF of common-mode capacitance on each output with only 0.1 pF attached.

Cause
-----

The gates of both output cascodes of a type share one line (vpc, vnc), and the sources of both folding devices share pbias. Under a common-mode swing the overlap capacitances of both sides pull these lines the same way, and their bias branches are a few kohm, so the cascode currents follow the output and multiply its capacitance.

Fix
---

MOS decoupling capacitors of about 2 pF were put on vpc, vnc and pbias. The phase margin at tt went from 99 to 110 degrees and the unity-gain frequency from 80 to 240 MHz, but the first pole still does not follow the load, and the loop gain is still 4 at low frequency. The loop needs more gain before its margin in the two loads can be told apart.
