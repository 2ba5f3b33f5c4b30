MoreBand charge sampler datasheet
=================================

The charge sampler is the receive front end of a SAW-less multi-band radio on SKY130. It downconverts a band around the LO to a complex IF by integrating the RF current in LO quarter periods with the weights +1, -j, -1, +j, so one block mixes, filters and decimates. The LO is half the 2 GHz input clock, the centre frequency follows the clock, and a 6-bit capacitor code trims the conversion gain once in production.

The transconductor and the switch bank are drawn in Magic and every figure of the macro simulates them extracted. The termination, the bias block, the phase generator and the capacitor array stay schematic with estimated wire loads. Budgets quoted as the plan's come from the document Charge sampler architecture (sections Budgets and Phase timing).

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
     - Trim code, static CMOS levels. Mid-code is 32 and a larger code adds capacitance (lower gain)
   * - ifip, ifin, ifqp, ifqn
     - output
     - Held IF samples. I = ifip - ifin and Q = ifqp - ifqn. Each pin drives the 1 pF input of a 10-bit 250 MS/s ADC
   * - frame
     - output
     - 250 MHz ADC clock, rail to rail, rising at the end of slot 15 and high in slots 0 to 7. The ADC samples the IF pins on its rising edge. The testbench loads it with 20 fF

Operation
---------

A frame lasts 4 ns (16 slots of 250 ps). In slots 0 to 7 the switch bank connects the transconductor outputs to the sampling legs in the order phi_ip, phi_qn, phi_in, phi_qp, twice, so that each of I and Q integrates four windows. In slots 8 to 15 the dump switch shorts outp to outn, the legs are read onto the IF pins in slots 10 and 11 and reset to vcmo in slots 13 and 14. A tone at 1 GHz + f appears at +f of I + jQ, with Q lagging I, and its image at 1 GHz - f appears at -f.

The IF pins hold the read value from the end of slot 11 to the start of slot 10 of the next frame. frame rises about 0.3 ns after the end of slot 15 (0.26 ns at ff_hot, 0.40 ns at ss_cold), 1.07 ns or more after read falls and 2.3 ns or more before the next read (bench phase_timing). The frame dividers have no reset and may start in any state. Every state is a valid frame and frame follows it, so the ADC clock is always aligned to the hold interval.

The conversion gain at the band centre is G = 2 sqrt(2) Gm N Ti / (pi Cs), with Gm the current into one output per volt of differential input, N = 8 windows of Ti = 250 ps, and Cs the capacitance of one leg. Charge sharing with the output node capacitance Cp, the transconductor's output conductance and the read onto the ADC capacitance lower it.

Power-up
~~~~~~~~

The macro needs no initial condition and no reset. After a supply ramp of 0 to 1.8 V in 20 ns, with the clock and reference running, the phase generator runs in sequence within 18 ns (26 ns at ss_cold), vcmi settles within 66 ns (118 ns at ss_cold), and the gain at code 32 stays within 0.2 dB of its final value from 410 ns after the start of the ramp at tt, 584 ns at ss_cold and 210 ns at ff_hot (bench startup). The slowest part is the recovery of the transconductor's coupled gates through their 5 kohm bias resistors.

Trim
----

Each leg is a fixed part of 5 unit MIM cells (42.0 fF each) and six binary groups of the same unit, each group hung from the leg through a transmission gate at its top plate with its bottom plate grounded. Code 32 gives 37 units of MIM, about 1.88 pF per leg at tt with the gates, junctions and wiring (bench output_node). The sampler compresses the gain of the large codes, so the array is sized from the gain and not from the capacitor ratio, and each leg is reset through a low-threshold NMOS that clears even the largest code within the reset slots (see ``doc/blocks/cap_array.rst``).

The code is trimmed once per process at 27 C and 1.8 V and then held. The search takes six comparisons, MSB first: a bit is kept while the gain is still above a threshold half a nominal step (0.12 dB, from the capacitor ratio at code 32) below the 24 dB target, so the search lands on the nearest code. Each decision reads the gain from 12 frames after 7 frames of settling. The tester procedure and the SAR trim logic that will run it are not built yet.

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

Figures
-------

The figures below come from the CI run named in the README, at the corners of the specification (tt: 1.8 V, 27 C; ss_cold: ss, 1.7 V, -40 C, high resistance and capacitance; ff_hot: ff, 1.9 V, 85 C, low resistance and capacitance), with the transconductor and the switch bank extracted and the other blocks schematic. The tone is 1.010 GHz at -30 dBm with LO at 1 GHz. The linearity and blocker rows run at the code that the trim search finds at 27 C and 1.8 V of the same process.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Image rejection at code 32, dB
     - at least 25
     - 30.7
     - 30.4
     - 30.9
   * - Untrimmed gain at code 32, dB
     - at least 20
     - 22.9
     - 22.7
     - 22.7
   * - Trimmed code
     -
     - 25
     - 20
     - 28
   * - Conversion gain at the held code, dB
     - 22 to 26
     - 23.95
     - 24.68
     - 23.30
   * - Largest trim step, dB
     - at most 0.5
     - 0.22
     - 0.22
     - 0.22
   * - Range about code 32, codes 0 and 63, dB
     - at least +3.5 and -3.5
     - +4.9, -3.8
     - +5.4, -3.9
     - +4.4, -3.6
   * - Out-of-band IIP3, dBm
     - at least -12 (stretch -8 at tt)
     - -8.8
     - -11.6
     - -6.8
   * - Desense under a -27 dBm blocker, dB
     - at most 1
     - 0.39
     - 0.74
     - 0.22
   * - Noise figure (estimate), dB
     - at most 12
     - 10.5
     - 9.1
     - 11.8
   * - Supply power, mW
     - at most 28 at tt
     - 22.4
     - 19.6
     - 25.1
   * - CMFB phase margin, deg
     - at least 45
     - 64.0
     - 60.8
     - 69.0
   * - vcmi buffer phase margin, deg
     - at least 45
     - 92.1
     - 95.4
     - 91.6
   * - Cp / Cs at code 32
     - at most 0.1 (plan)
     - 0.097
     - 0.088
     - 0.104
   * - Power-up settling, ns
     - at most 200 (project)
     - 410
     - 584
     - 210

The search at 27 C and 1.8 V found 23.92 dB at code 25 for tt, 24.03 dB at code 20 for ss and 23.90 dB at code 28 for ff (bench trim, its search transient). Held at the corner, the same codes give 23.95, 24.68 and 23.30 dB, so the drift of the held gain from its trim is +0.03 dB at tt, +0.66 dB at ss_cold and -0.61 dB at ff_hot, against the plan's 1.2 dB for temperature and 0.2 dB for supply. Code 1 reads 0.09 dB above code 0 at tt and 0.15 dB at ff_hot, where the output node's charge sharing outweighs the last unit. No search comes near code 0. The noise figure is an estimate from ``.noise`` of the termination and transconductor, folded through the sampler's alias response, plus the kT/C of reset and read referred through the conversion gain of the same run (``doc/measurement.rst``). ngspice has no periodic noise analysis. The desense is measured with the wanted tone on in both records.

The main bench gives the same figures from three divider start states (slots 14, 4 and 10), sampled by frame alone: 22.86, 22.86 and 22.86 dB of gain and 30.74, 30.73 and 30.74 dB of image rejection at tt.

.. image:: plots/if_output_tt.png
   :alt: I and Q samples over 100 ns and the spectrum of I + jQ, tt

The plot is made by ``tools/plot_datasheet.py`` from the IF samples of bench main at tt, with the transconductor and the switch bank extracted. The wanted tone sits at +10 MHz with Q lagging I, and its image at -10 MHz is 30.7 dB lower. The script needs matplotlib (``python3 -m pip install matplotlib``), which CI does not use.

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

.. image:: plots/transconductor_layout.png
   :alt: layout of the transconductor

.. image:: plots/switch_bank_layout.png
   :alt: layout of the switch bank

Both are drawn by one Magic script each from the kit's device generators (``layout/transconductor.tcl``, ``layout/switch_bank.tcl``), are free of DRC errors in Magic's and KLayout's decks and match their schematics in LVS (``signoff/transconductor.toml``, ``signoff/switch_bank.toml``). Magic extracts one device per finger, which made one 250 ns transient of the macro run for more than 15 minutes, so the macro simulates the transconductor's extraction with its fingers joined again by ``tools/merge_fingers.py`` (719 fingers into 43 devices, every capacitance kept).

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

Open items
----------

Every open item is listed in ``signoff/pending`` with its figure. Cp/Cs exceeds 0.1 at ff_hot, the power-up settling misses the project's 200 ns, and the termination, which has no trim, leaves the project's 45 to 55 ohm at ss_cold (55.3 ohm) and ff_hot (44.0 ohm) with the res_high_po corner. The real-number model, the SAR trim logic and its flow, the tester procedure and the model and logic faults are not built yet.
