MoreBand charge sampler datasheet
=================================

The charge sampler is the receive front end of a SAW-less multi-band radio on SKY130. It downconverts a band around the LO to a complex IF by integrating the RF current in LO quarter periods with the weights +1, -j, -1, +j, so one block mixes, filters and decimates. The LO is half the 2 GHz input clock, the centre frequency follows the clock, and a 6-bit capacitor code trims the conversion gain once in production. A small standard-cell block beside the macro runs the trim search, holds the result for the fuses and drives the code from the blown fuses on every later power-up.

The transconductor and the switch bank are drawn in Magic and every transistor-level figure of the macro simulates them extracted. The termination, the bias block, the phase generator and the capacitor array stay schematic with estimated wire loads. The trim logic is synthesised and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd. Budgets quoted as the plan's come from the document Charge sampler architecture (sections Budgets and Phase timing).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 60

   * - Port
     - Direction
     - Interface
   * - vdd, vss
     - supply
     - 1.8 V nominal, 1.7 to 1.9 V, -40 to 85 C
   * - rfp, rfn
     - input
     - 100 ohm differential source, AC-coupled (100 pF per side on the testbench). The termination sets the DC level at vcmi, about 1.1 V
   * - clkp, clkn
     - input
     - 2 GHz, 50% duty, rail to rail, complementary, 30 ps edges, each through 50 ohm
   * - iref
     - input
     - 50 uA into the macro, from a source with 1 Mohm and 1 pF beside it
   * - code5 to code0
     - input
     - Trim code, static CMOS levels, driven by the trim logic. Mid-code is 32 and a larger code adds capacitance (lower gain)
   * - ifip, ifin, ifqp, ifqn
     - output
     - Held IF samples. I = ifip - ifin and Q = ifqp - ifqn. Each pin drives the 1 pF input of a 10-bit 250 MS/s ADC
   * - frame
     - output
     - 250 MHz ADC clock, rail to rail, rising at the end of slot 15 and high in slots 0 to 7. The ADC samples the IF pins on its rising edge, and the trim logic is clocked by it. The testbench loads it with 20 fF

The trim logic's ports (clk from frame, rst_n, start, decide, above, fuse_in[6:0], code[5:0], busy, done, fuse[6:0], fused) are listed in ``doc/blocks/trim_logic.rst``.

Operation
---------

A frame lasts 4 ns (16 slots of 250 ps). In slots 0 to 7 the switch bank connects the transconductor outputs to the sampling legs in the order phi_ip, phi_qn, phi_in, phi_qp, twice, so that each of I and Q integrates four windows. In slots 8 to 15 the dump switch shorts outp to outn, the legs are read onto the IF pins in slots 10 and 11 and reset to vcmo in slots 13 and 14. A tone at 1 GHz + f appears at +f of I + jQ, with Q lagging I, and its image at 1 GHz - f appears at -f.

The IF pins hold the read value from the end of slot 11 to the start of slot 10 of the next frame. frame rises about 0.3 ns after the end of slot 15 (0.26 ns at ff_hot, 0.40 ns at ss_cold), 1.07 ns or more after read falls and 2.3 ns or more before the next read (bench phase_timing). The frame dividers have no reset and may start in any state. Every state is a valid frame and frame follows it, so the ADC clock is always aligned to the hold interval.

The conversion gain at the band centre is G = 2 sqrt(2) Gm N Ti / (pi Cs), with Gm the current into one output per volt of differential input, N = 8 windows of Ti = 250 ps, and Cs the capacitance of one leg. The input capacitance of the transconductor, charge sharing with the output node capacitance Cp, the switch resistance, the transconductor's output conductance and the read onto the ADC capacitance lower it. The real-number model (``doc/blocks/model.rst``) books each of these terms at tt.

Power-up
~~~~~~~~

The macro needs no initial condition and no reset. After a supply ramp of 0 to 1.8 V in 20 ns, with the clock and reference running, the phase generator runs in sequence within 18 ns (26 ns at ss_cold), vcmi settles within 66 ns (118 ns at ss_cold), and the gain at code 32 stays within 0.2 dB of its final value from 410 ns after the start of the ramp at tt, 584 ns at ss_cold and 210 ns at ff_hot (bench startup). The slowest part is the recovery of the transconductor's coupled gates through their 5 kohm bias resistors. The trim logic is held in reset by the tester, or by the power-on reset of the chip, until the supply and clock are stable, and senses the fuse word in the first frame after.

Trim
----

Each leg is a fixed part of 5 unit MIM cells (42.0 fF each) and six binary groups of the same unit, each group hung from the leg through a transmission gate at its top plate with its bottom plate grounded. Code 32 gives 37 units of MIM, about 1.88 pF per leg at tt with the gates, junctions and wiring (bench output_node). The sampler compresses the gain of the large and the small codes, so the array is sized from the gain and not from the capacitor ratio, and each leg is reset through a low-threshold NMOS that clears even the largest code within the reset slots (``doc/blocks/cap_array.rst``).

The code is trimmed once per die at 27 C and 1.8 V and then held. The trim logic searches in six decisions, MSB first: a trial bit is kept while the gain at the trial code is above a threshold half the nominal step at code 32 (0.116 dB, from the capacitor ratio 38/37) below the 24 dB target. The result is the largest code whose gain exceeds the threshold, so it lies within 0.116 dB of the target wherever the step between adjacent codes is at most 0.232 dB. The largest step measured near the trimmed codes is 0.22 dB (bench trim). The logic hands the result to the fuse programmer as {parity, code} with odd parity, and on every later power-up it drives the code pins from a blown word with odd parity.

Tester procedure
~~~~~~~~~~~~~~~~

The gain is trimmed once on each die at 27 C and 1.8 V. The trim logic runs the search, and the tester supplies the stimulus, forms each decision from the IF samples and blows the fuses. Times are counted in frames of 4 ns.

1. Power and clocks. Apply vdd = 1.8 V at 27 C with rst_n, start, decide and above low, and the 2 GHz clock and the 50 uA reference running. The macro needs no other initial condition. Wait 1 us, which covers the power-up settling of the gain (584 ns at ss_cold, bench startup), then raise rst_n. On a die with unblown fuses the code pins read 32 and fused stays low.
2. Stimulus. Apply a 1.010 GHz tone of -30 dBm available power from the 100 ohm differential source, with the level calibrated at the macro's pins. The gain is referred to the matched terminated differential amplitude, sqrt(2 x 100 ohm x P), which is 14.14 mV peak for -30 dBm.
3. Start. Raise start for at least 3 frames and lower it. The code moves to 32, the first trial, and busy rises.
4. One decision.

   a. Wait 4 frames after the rising edge of the strobe that moved the code, then 7 more frames for the IF pins to settle through the read charge sharing.
   b. Capture at least 12 consecutive samples of I = ifip - ifin and Q = ifqp - ifqn, each on the rising edge of frame.
   c. Fit DC, +10 MHz and -10 MHz to I + jQ together by least squares. The gain is the peak amplitude of the +10 MHz term over the reference amplitude of step 2, in dB.
   d. Drive above high when the gain exceeds 23.884 dB, low otherwise.
   e. One frame later, raise decide for at least 3 frames and lower it. Keep above steady from step d until 4 frames after the rising edge of decide, because the logic takes it together with decide through its synchronisers.

5. Repeat step 4 until six decisions have been taken. done rises and busy falls within 4 frames of the sixth rising edge of decide.
6. Read fuse[6:0], the word {parity, code}. Its number of ones must be odd and its low six bits must equal the code pins. A word that fails either check, or a search that does not end, is a reject.
7. Measure the gain at the result, which the code pins hold, from 25 samples (100 ns, a whole IF period) after the settling of step 4a. It must lie within 24 +/-0.15 dB, which is the search residue of half a nominal step (0.116 dB) and 0.03 dB of decision error, so that the drift budget of the held gain (1.2 dB for temperature and 0.2 dB for supply) leaves the part within 22 to 26 dB at tt, ss_cold and ff_hot. At ss, 85 C and 1.7 V the held gain falls below 22 dB (``signoff/pending``). This check also decides a result of 0, which is never a trial, and of 63. A die outside it is rejected unblown.
8. Blow the fuse word.
9. Checks after fusing. Power the die down, repeat step 1, and check that fused rises and that the code pins show the low six bits of the blown word. Repeat the measurement of step 7, with the same limits. The image at -10 MHz must be at least 25 dB below the wanted tone.

The threshold of step 4d lies half the nominal step at code 32 (0.116 dB, from the capacitor ratio 38/37) below the 24 dB target. The search returns the largest code whose gain exceeds the threshold, so the fused gain lies within 0.116 dB of the target wherever the step between adjacent codes is at most 0.232 dB. The largest step measured near the trimmed codes is 0.22 dB (bench trim), so that holds on every corner. Where the step is smaller the result can be the second-nearest code, still within the same bound.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Design
   * - termination
     - Six res_high_po units of 300 ohm (w=5.73 l=4.0) in parallel from each RF pin to vcmi, because the heads of one unit alone come near 60 ohm. Bench termination_check reads 49.9 ohm per side at 1 GHz at tt, 55.3 ohm at ss_cold and 44.0 ohm at ff_hot, the spread of the resistor corner.
   * - transconductor
     - Complementary folded cascode that reuses its current: the NMOS input pair, the PMOS folding sources and the NMOS sinks are all driven by the input, with resistor-sensing common-mode feedback. Drawn. Described in ``doc/blocks/transconductor.rst``.
   * - switch_bank
     - Eight nfet_01v8_lvt integration switches in one row, the dump switch as four fingers on the row's axis, read transmission gates and lvt reset switches. Drawn. Described in ``doc/blocks/switch_bank.rst``.
   * - cap_array
     - One leg of binary-weighted MIM groups behind top-plate gates, written by ``tools/gen_cap_array.py``. Described in ``doc/blocks/cap_array.rst``.
   * - phase_generator
     - Static CMOS divide-by-two, Johnson frame counter, retimed enables, clocked read and reset flip-flops, sized drivers and the frame output. Described in ``doc/blocks/phase_generator.rst``.
   * - bias
     - Mirrors of iref into ign (100 uA), vcmi from a replica of the input device through a buffered PMOS pass device, and vcmo = vdd/3 from a ladder. Described in ``doc/blocks/bias.rst``.
   * - trim_sar
     - The trim logic in SystemVerilog (``rtl/trim_sar.sv``): reset released on frame, synchronised tester strobes, six-step search, fuse word with odd parity and the read-back of the blown word. 178 cells of sky130_fd_sc_hd after the stock flow. Described in ``doc/blocks/trim_logic.rst``.

The real-number model of the whole macro (``model/``) and its parameters, equations and gain budget are described in ``doc/blocks/model.rst``.

Figures
-------

The corners are those of the specification (tt: 1.8 V, 27 C; ss_cold: ss, 1.7 V, -40 C, high resistance and capacitance; ff_hot: ff, 1.9 V, 85 C, low resistance and capacitance). The tone is 1.010 GHz at -30 dBm with LO at 1 GHz. The source column says what was simulated: transistors with the transconductor and the switch bank extracted and the other blocks schematic, the real-number model with parameters from block simulations at the same corner, or the trim logic in Icarus and through the stock flow. The out-of-band IIP3 and blocker rows run at the code that the trim logic finds at 27 C and 1.8 V of the same process. The model's in-band IIP3 is read at code 32. Every figure was made by ``signoff sim`` of the named bench, and CI reruns each on every landing (``README.md`` names the last run).

.. list-table::
   :header-rows: 1
   :widths: 27 12 10 10 10 15 10

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Bench
   * - Image rejection at code 32, dB
     - at least 25
     - 30.7
     - 30.4
     - 30.9
     - transistors
     - main
   * - Untrimmed gain at code 32, dB
     - at least 20
     - 22.9
     - 22.7
     - 22.7
     - transistors
     - main
   * - Code found by the trim logic
     -
     - 25
     - 20
     - 28
     - transistors and logic
     - trim
   * - Conversion gain at the held code, dB
     - 22 to 26
     - 23.95
     - 24.68
     - 23.30
     - transistors
     - trim
   * - Largest trim step, dB
     - at most 0.5
     - 0.22
     - 0.22
     - 0.22
     - transistors
     - trim
   * - Range about code 32, codes 0 and 63, dB
     - at least +3.5 and -3.5
     - +4.9, -3.8
     - +5.4, -3.9
     - +4.4, -3.6
     - transistors
     - trim
   * - Out-of-band IIP3, dBm
     - at least -12 (stretch -8 at tt)
     - -8.8
     - -11.6
     - -6.8
     - transistors
     - oob_iip3
   * - Desense under a -27 dBm blocker, dB
     - at most 1
     - 0.39
     - 0.74
     - 0.22
     - transistors
     - blocker
   * - In-band IIP3, dBm
     - at least -15
     - -7.3
     - -11.3
     - -6.1
     - model, code 32
     - model
   * - Model gain at code 32, dB
     - at least 20 (project)
     - 22.97
     - 22.81
     - 22.79
     - model
     - model
   * - Model gain minus transistor gain, code 32, dB
     - at most 1 (magnitude)
     - 0.11 (22.97 against 22.86)
     - 0.11 (22.81 against 22.70)
     - 0.07 (22.79 against 22.72)
     - model and transistors
     - agreement
   * - Noise figure (estimate), dB
     - at most 12
     - 10.5
     - 9.1
     - 11.8
     - transistors, .noise
     - noise
   * - Supply power, mW
     - at most 28 at tt
     - 22.4
     - 19.6
     - 25.1
     - transistors
     - main
   * - CMFB phase margin, deg
     - at least 45
     - 64.0
     - 60.8
     - 69.0
     - transistors
     - cmfb
   * - vcmi buffer phase margin, deg
     - at least 45
     - 92.1
     - 95.4
     - 91.6
     - transistors
     - vcmi_loop
   * - Cp / Cs at code 32
     - at most 0.1 (plan)
     - 0.097
     - 0.088
     - 0.104
     - transistors
     - output_node
   * - Power-up settling, ns
     - at most 200 (project)
     - 410
     - 584
     - 210
     - transistors
     - startup
   * - Failed checks of the trim logic's testbench
     - 0
     - 0
     -
     -
     - logic around the model, parameters of all three corners
     - trim_logic
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     - logic in Icarus
     - trim_logic
   * - Setup and hold slack, ns
     - at least 0
     - 0.204 (setup, ss_n40C_1v60), 0.110 (hold, ff_n40C_1v95)
     -
     -
     - routed logic, 5% derate
     - trim_flow
   * - Routing violations
     - 0
     - 0
     -
     -
     - routed logic
     - trim_flow

With the trim logic in the loop, the search of bench trim at 27 C and 1.8 V read 23.94 dB at code 25 for tt, 24.07 dB at code 20 for ss and 23.92 dB at code 28 for ff, and the logic handed over the fuse words 0011001, 1010100 and 0011100, each with odd parity. Held at the corner the codes drift from their trim by +0.01 dB at tt, +0.61 dB at ss_cold and -0.62 dB at ff_hot, against the plan's 1.2 dB for temperature and 0.2 dB for supply. Code 1 reads 0.09 dB above code 0 at tt and 0.15 dB at ff_hot, where the output node's charge sharing outweighs the last unit. The noise figure is an estimate from ``.noise`` of the termination and transconductor, folded through the sampler's alias response, plus the kT/C of reset and read referred through the conversion gain of the same run (``doc/measurement.rst``). ngspice has no periodic noise analysis. The desense is measured with the wanted tone on in both records.

The model's in-band IIP3 meets its row at every corner, but the same model reads the out-of-band IIP3 2.1 to 2.9 dB above the transistors (``doc/blocks/model.rst``), so the in-band figures may be optimistic by about as much. These in-band figures are also at code 32. A trimmed part holds a lower code with more gain, so they overstate its in-band IIP3 and its margin to -15 dBm. The trim logic's testbench runs a search against the model with the parameters of each corner and with Gm scaled to put the target from code 2 to code 61, and finds 26, 25 and 24 at tt, ss_cold and ff_hot. These differ from the transistor codes by one because the model reads 0.1 dB above the transistors.

The main bench gives the same figures from three divider start states (slots 14, 4 and 10), sampled by frame alone: 22.86 dB of gain each time and 30.73 to 30.74 dB of image rejection at tt.

.. image:: plots/if_output_tt.png
   :alt: I and Q samples over 100 ns and the spectrum of I + jQ, tt

The IF output is plotted from the samples of bench main at tt, with the transconductor and the switch bank extracted. The wanted tone sits at +10 MHz with Q lagging I, and its image at -10 MHz is 30.7 dB lower.

.. image:: plots/model_curves_tt.png
   :alt: model gain against code and against RF frequency, and out-of-band IIP3 against offset, tt

The three curves come from the real-number model at tt (``make model-curves``, parameters of ``tests/cases/model_params/tt.params``), at code 32 where the code is not the axis. Gain against code runs from 28.0 dB at code 0 to 19.2 dB at code 63, and the shaded band is the 22 to 26 dB of the conversion gain row. Gain against RF frequency is the FIR response with LO at 1 GHz, read in the IF bin of each tone. Out-of-band IIP3 against the offset of the nearer tone of a pair whose IM3 falls on 1.010 GHz rises from -6.4 dBm at 50 MHz to -2.1 dBm at 200 MHz, and the dashed line is the -12 dBm limit. At the specification's pair (1.10 and 1.19 GHz) and the trimmed code 25 the model reads -5.97 dBm and the transistors -8.83 dBm, so the curve is about 3 dB optimistic. ``tools/plot_datasheet.py`` makes both plots and needs matplotlib, which CI does not use.

Layout
------

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 48

   * - Block
     - Area
     - Wiring
     - Extracted output node
   * - transconductor
     - 37,427 um2 (137.6 x 272.0 um)
     - 3292 fF
     - outp and outn 27.8 and 27.9 fF of wiring each
   * - switch_bank
     - 1,410 um2 (28.8 x 48.95 um)
     - 244 fF
     - outp and outn 15.3 fF each, the block's part of Cp 53.1 fF per side
   * - trim_sar
     - 2,758 um2 of core, 2,113 um2 of cells
     - routed by the stock flow
     - 178 cells, no routing violations

.. image:: plots/transconductor_layout.png
   :alt: layout of the transconductor

.. image:: plots/switch_bank_layout.png
   :alt: layout of the switch bank

Both are drawn by one Magic script each from the kit's device generators (``layout/transconductor.tcl``, ``layout/switch_bank.tcl``), are free of DRC errors in Magic's and KLayout's decks and match their schematics in LVS (``signoff/transconductor.toml``, ``signoff/switch_bank.toml``). Magic extracts one device per finger, which made one 250 ns transient of the macro run for more than 15 minutes, so the macro simulates the transconductor's extraction with its fingers joined again by ``tools/merge_fingers.py`` (719 fingers into 43 devices, every capacitance kept).

.. image:: plots/trim_logic_layout.png
   :alt: routed trim logic

The trim logic is synthesised, placed and routed by the kit's stock OpenROAD flow (``flow/``, ``tools/flow_bench.py``), repaired at ss_n40C_1v60 and ff_n40C_1v95, the sky130_fd_sc_hd views that bound the macro's supply and temperature range, and timed at each with a 5% derate on cells and nets and the flow's own extraction. The four-input OR cells are kept out of synthesis, because the typical library that synthesis maps with hides their delay at the slow corner. KLayout's DRC and LVS are not run on the logic. The plot is made by ``tools/plot_layout.py`` from the flow's GDS.

Against the plan
----------------

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Quantity
     - Plan
     - This design
     - Source of the figure
   * - Gm per side
     - 22 mS
     - 21.4 mS (tt, extracted)
     - bench transconductor_ac on the extraction
   * - Transconductor input noise
     - 4kT x 62 ohm differential
     - 4kT x 54.8 ohm (tt)
     - bench transconductor_ac
   * - Transconductor core IIP3
     - at least -2 dBm
     - +1.3 dBm (tt), -0.5 dBm (ss_cold)
     - bench transconductor_ac
   * - Input common mode vcmi
     - about 0.9 V
     - 1.10 V at tt, from a replica of the input device
     - bench bias_startup
   * - Cs at code 32, one leg
     - 1.8 pF
     - 1.88 pF (tt)
     - bench output_node
   * - Cp / Cs
     - at most 0.1
     - 0.097 (tt), 0.104 (ff_hot)
     - bench output_node
   * - Temperature-shaped bias share
     - planned
     - not used, Gm stays within +0.92 and -0.71 dB of 27 C with a plain mirror
     - ``doc/blocks/transconductor.rst``
   * - Power, whole macro
     - 25 mW
     - 22.4 mW (tt)
     - bench main
   * - Phase generator power
     - 5.5 mW
     - 3.81 mW (tt)
     - bench phase_timing
   * - Gain at code 32
     - 24.5 dB expected
     - 22.86 dB (tt, transistors)
     - bench main. The model books the difference: Cs of 1.88 pF, the transconductor's input capacitance (-0.42 dB) and its 5.3 kohm output resistance (-0.46 dB with the CMFB sense), ``doc/blocks/model.rst``
   * - Trim logic
     - six-step SAR, result register with done and parity
     - the same, with the read-back of the blown word and a reset released on frame, added after review
     - ``doc/design_review.rst``, third round

Open items
----------

Every open item is listed in ``signoff/pending`` with its figure, and CI prints the list. Cp/Cs exceeds 0.1 at ff_hot, the power-up settling misses the project's 200 ns, and the termination, which has no trim, leaves the project's 45 to 55 ohm at ss_cold (55.3 ohm) and ff_hot (44.0 ohm) with the res_high_po corner. The model's out-of-band IIP3 stays 2.1 to 2.9 dB above the transistors, so its in-band figures may be optimistic by as much. They are also read at code 32, and a trimmed part holds a lower code with more gain and less in-band IIP3. At ss_cold and 1.7 V the PMOS cascode bias branch of the transconductor leaves saturation. At the crossings of the specification's ranges the untrimmed gain falls to 19.8 dB at ss, 85 C and 1.7 V and the held code misses the 22 dB of the conversion gain row there. Gm falls below 20 mS at two crossings, Cp/Cs exceeds 0.1 at three, and the termination reads 41.8 to 58.1 ohm (``doc/crossings.rst``).
