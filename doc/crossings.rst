Crossings, mismatch and slope
=============================

The corners of CI are typical, slow and cold at low supply, and fast and hot at high supply. Outside CI, each block's shortest bench runs once at the crossings that the specification's ranges allow, the main bench runs with 30 mismatch samples, and the out-of-band IIP3 runs at two levels. The figures below come from the make targets named in each section, run on the revision that the README names, with the transconductor and the switch bank extracted and the other blocks schematic.

Crossings
---------

``make crossings`` runs termination_check, transconductor_ac, cmfb, vcmi_loop, bias_startup, phase_timing, phase_startup, output_node and main (code 32) at five corners of ``tests/cases/crossings.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 13 14 14

   * - Figure
     - ff, 85 C, 1.7 V, low RC
     - ss, 85 C, 1.7 V, high RC
     - ff, -40 C, 1.9 V, low RC
     - ss, 27 C, 1.8 V, low RC
     - ff, 27 C, 1.8 V, high RC
   * - Untrimmed gain, dB (main)
     - 22.01
     - **19.77**
     - 24.60
     - 22.70
     - 22.62
   * - Image rejection, dB (main)
     - 30.67
     - 29.97
     - 31.32
     - 30.41
     - 30.92
   * - Power, mW (main)
     - 21.2
     - 20.8
     - 23.9
     - 22.2
     - 22.5
   * - gm_ms (transconductor_ac)
     - **19.53**
     - **18.91**
     - 24.46
     - 20.78
     - 21.73
   * - rn_ohm
     - 60.4
     - 63.5
     - 46.3
     - 56.7
     - 53.3
   * - iip3_core_dbm
     - 0.45
     - 1.82
     - -0.48
     - -0.30
     - 1.82
   * - vout_cm_error_mv
     - 3.2
     - 19.0
     - 0.6
     - 7.0
     - 6.2
   * - CMFB phase margin, deg (cmfb)
     - 74.9
     - 77.1
     - 61.3
     - 63.5
     - 65.6
   * - vcmi buffer phase margin, deg (vcmi_loop)
     - 91.3
     - 93.2
     - 91.8
     - 89.7
     - 94.3
   * - Cp / Cs (output_node)
     - **0.110**
     - **0.114**
     - 0.098
     - **0.106**
     - 0.090
   * - Termination, ohm (termination_check)
     - **44.0**
     - **58.1**
     - **41.8**
     - **42.7**
     - **56.8**
   * - Window gap, ps (phase_timing)
     - 15.0 to 16.5
     - 22.7 to 25.6
     - 10.3 to 12.9
     - 15.5 to 18.6
     - 13.1 to 14.6
   * - Enable margin, ps
     - 88.5
     - 62.5
     - 63.6
     - 91.5
     - 75.0
   * - Read and reset clearance, ps
     - 216
     - 214
     - 224
     - 216
     - 221
   * - Phase generator start-up, ns (phase_startup)
     - 19.8
     - 19.4
     - 17.3
     - 22.8
     - 20.7
   * - Bias and transconductor start-up, ns (bias_startup)
     - 287
     - 447
     - 296
     - 347
     - 392

Figures in bold miss a row of ``signoff/charge_sampler.toml``, and each such case is listed in ``signoff/pending``. The termination's row (45 to 55 ohm) also misses at ss_cold and ff_hot. Every block works at every crossing. The slow, hot, low-supply crossing is the weakest: Gm falls to 18.9 mS with temperature and the slow process, Cp/Cs rises to 0.114 because the transconductor's output capacitance grows there (163 fF at 100 MHz), and the untrimmed gain at code 32 falls to 19.8 dB. The code held from the 27 C trim of the slow process misses the conversion gain row's 22 dB there. The termination spreads by more than the resistor's process corner alone, because res_high_po also moves with temperature. Every phase generator figure meets the plan at every crossing, and the sequence has no error.

Mismatch
--------

``make mismatch`` runs main at tt with 30 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Figure (30 samples, tt, code 32)
     - Least
     - Greatest
     - Mean
     - Standard deviation
   * - Untrimmed gain, dB
     - 21.07
     - 23.12
     - 22.66
     - 0.39
   * - Image rejection, dB
     - 29.47
     - 31.56
     - 30.48
     - 0.49

Every sample meets the image rejection row (25 dB) and the untrimmed gain row (20 dB). CI runs six samples. The gain spread is trimmed out with the process, since the code is found on each part.

Slope of the out-of-band IIP3
-----------------------------

``make slope`` runs the oob_iip3 bench at tt with each tone of the pair at -35 dBm and at -30 dBm, at the code that the trim search finds.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 16

   * - Pair level
     - IM3, dBc
     - IIP3, dBm
     - Held code
   * - -35 dBm
     - -50.7
     - -9.6
     - 25
   * - -30 dBm
     - -42.3
     - -8.8
     - 25

Between the two levels IM3 rises by 8.4 dB for 5 dB of input, a slope of 2.7 rather than 3, so the extrapolated IIP3 depends on the level by 0.8 dB. The row uses -30 dBm tones, where the figure is the higher of the two, so at -35 dBm the macro reads -9.6 dBm, still 2.4 dB inside the -12 dBm limit at tt. The slope was run at tt only.

