Design review
=============

The plan was reviewed before any circuit work by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported only faults they could show. Every finding below was fixed in the plan before the first circuit was drawn, and no limit of the specification was eased. The last column names the bench, test or run of this project that covers the fix. Where that coverage is still open it says so, and the item is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 10 20 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Wanted tone on the wrong sideband
     - Typical, 1.010 GHz, slots ordered phi_ip, phi_qp, phi_in, phi_qn. The tone lands on -10 MHz of I + jQ, image rejection reads -42 dB and the trim pins at code 0.
     - Breaks every gain, trim and main-function row
     - Slots ordered phi_ip, phi_qn, phi_in, phi_qp (weights +1, -j, -1, +j). I, Q and the +10 MHz bin are defined once, in the IF measurement.
     - Known-answer tests of the IF measurement with 1.010 and 0.990 GHz tones (``tests/test_ifmeasure.py``). Bench ``main`` (main_function_typical). Bench ``phase_timing`` checks the slot order.
   * - 2
     - Charge sharing on the transconductor output capacitance
     - Cp of 150 fF against Cs of 1.05 pF costs 3.0 dB and leaves 27.7 dB of image rejection. Untrimmed gain falls near 19 dB at the slow, high-capacitance, hot crossing.
     - Breaks untrimmed gain at a crossing
     - Cp/Cs at most 0.1, loss taken from the window recursion, Gm raised to 22 mS with Cs of 1.8 pF. The model merges the output node with each leg.
     - Benches ``main`` and ``trim`` at every corner. Cp is counted in the datasheet. The model's merging of the node and the agreement bench are not built yet (pending).
   * - 3
     - Noise figure counted folded source noise as source noise
     - At typical the uncorrected method gives 9.8 dB, while folding from the dump half of the frame (x2) and the odd LO harmonics (x pi^2/8) gives about 13.7 dB.
     - Breaks the noise figure at every corner while CI passes it
     - Only the 1.010 GHz source band counts as source noise. A folding factor of 2.47 applies to source, termination and transconductor noise.
     - Bench ``noise`` (alias sum over the sampler's response) and the known-answer tests of the folding sum (``tests/test_noisefold.py``).
   * - 4
     - Trim range shrinks and the ends pin
     - ff with low capacitance needs -2.8 dB while code 63 gives -1.8 to -2.5 dB. ss with high capacitance needs +3.6 dB while code 0 gives +2.2 to +2.8 dB. Neighbour code 64 wraps to 0.
     - Breaks the trim rows at the corners
     - Array sized from the gain model for at least +/-3.5 dB at both capacitance corners. Neighbours are clamped to 0..63, and the steps 0 to 1 and 31 to 32 are always measured.
     - Bench ``trim`` at every corner. Clamping and the always-measured steps are tested in ``tests/test_trim_bench.py``.
   * - 5
     - Held-code temperature drift at the cold end
     - ss_cold after a 27 C trim drifts 1.6 to 2.0 dB, which with residue and supply error gives 1.97 to 2.35 dB against 2 dB.
     - Breaks conversion gain
     - The bias shapes the temperature coefficient of the transconductor current, and the search threshold is offset by half a step so that it lands on the nearest code.
     - Bench ``trim`` at ss_cold and ff_hot. The half-step threshold is tested in ``tests/test_trim_bench.py``. The temperature-shaped share of the bias is not built in the first cut (pending).
   * - 6
     - Dump rule contradicted the frame
     - If dump, read and reset never overlap, outp and outn float on Cp for 2 x 500 ps a frame and swing 0.44 V per side under a -27 dBm blocker.
     - Erodes blocker and out-of-band IIP3 margin
     - Dump is on from the end of slot 7 to the start of slot 0 and never overlaps a window. Read and reset never overlap each other or a window.
     - Bench ``phase_timing`` (gaps and separations), bench ``blocker``.
   * - 7
     - Switch gate drive at the top of the leg range
     - ss_cold, 1.7 V, leg at 0.9 V: 0.8 V of gate drive against a threshold near 0.86 V with body effect.
     - Erodes out-of-band IIP3 and desense at ss_cold
     - Leg range vcmo +/-0.2 V with vcmo near 0.6 V. Integration and dump switches are nfet_01v8_lvt, and read and reset are transmission gates.
     - Benches ``oob_iip3`` and ``blocker`` at ss_cold. The slow-cold crossing runs are not done yet (pending).
   * - 8
     - In-band IIP3 tones off the analysis grid
     - Tones at 4 and 7 MHz on 10 MHz bins leak into the IM3 bin at -1.3 and -6 dB.
     - Breaks the in-band IIP3 row
     - The model's in-band test uses a 1 MHz grid with 1 us records.
     - The model and its bench are not built yet (pending).
   * - 9
     - Trim bench over the per-run time limit
     - Nine gain points of 250 ns each take 45 minutes a corner against 30 minutes a run.
     - Breaks the trim rows through the time-out
     - The search runs in one transient and the held-code checks in another, with 60 ns windows and a 40-minute allowance. Faults are aimed at short benches.
     - Bench ``trim`` (two transients, ``minutes = 40``). The CPU time of one main transient and the wall time of CI are recorded in the README.
   * - 10
     - Out-of-band IIP3 pilot collides and droops
     - A 1.020 GHz pilot shares its bin with f1 + f2 - fp, and the read filter droops 0.4 dB more at 20 MHz than at 10 MHz.
     - Erodes the accuracy of the out-of-band IIP3
     - No pilot. The gain is measured with the 1.010 GHz tone alone in the first part of the same transient.
     - Bench ``oob_iip3`` and the iip3 known-answer test in ``tests/test_ifmeasure.py``.
