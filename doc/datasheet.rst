MoreBand charge sampler datasheet
=================================

The charge sampler is the receive front end of a SAW-less multi-band radio on SKY130. It downconverts a band around the LO to a complex IF by integrating the RF current in LO quarter periods with the weights +1, -j, -1, +j, so one block mixes, filters and decimates. The LO is half the 2 GHz input clock, the centre frequency follows the clock, and a 6-bit capacitor code trims the conversion gain once in production.

All figures on this page come from the schematic with estimated wire loads. No block is drawn yet. Budgets quoted as the plan's come from the document Charge sampler architecture (sections Budgets and Phase timing).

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
     - 100 ohm differential source, AC-coupled (100 pF per side on the testbench). The termination sets the DC level at vcmi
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

Operation
---------

A frame lasts 4 ns (16 slots of 250 ps). In slots 0 to 7 the switch bank connects the transconductor outputs to the sampling legs in the order phi_ip, phi_qn, phi_in, phi_qp, twice, so that each of I and Q integrates four windows. In slots 8 to 15 the dump switch shorts outp to outn, the legs are read onto the IF pins in slots 10 and 11 and reset to vcmo in slots 13 and 14. The ADC samples the IF pins at the end of slot 15. A tone at 1 GHz + f appears at +f of I + jQ, with Q lagging I, and its image at 1 GHz - f appears at -f.

The conversion gain at the band centre is G = 2 sqrt(2) Gm N Ti / (pi Cs), with Gm the current into one output per volt of differential input, N = 8 windows of Ti = 250 ps, and Cs the capacitance of one leg. Charge sharing with the output node capacitance Cp lowers it, and so does the read onto the ADC capacitance.

Trim
----

Each leg is a fixed part of 24 unit MIM cells (32.2 fF each) and six binary groups of the same unit, switched at their bottom plates. An unselected group floats on a weak PMOS keeper at vdd, which keeps the switch junction reverse-biased. Code 32 gives 56 units (1.80 pF), code 0 gives 24 units (+7.3 dB by the capacitor ratio) and code 63 gives 87 units (-3.8 dB). In the CI run the trim testbench measures code 0 at +3.8 dB and code 63 at -2.3 dB about code 32 at tt, so the range falls short of the plan's -3.5 dB at the low end. At ss_cold and ff_hot the range is +0.3 and -1.7 dB and +3.1 and -1.7 dB. The tester procedure and the SAR trim logic are not built yet. The trim testbench searches with six comparisons, MSB first, at 27 C and 1.8 V of the corner's process, with the threshold half a nominal step below the 24 dB target, and then holds the code at the corner.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Design
   * - termination
     - Six res_high_po units of 300 ohm (w=5.73 l=4.0) in parallel from each RF pin to vcmi, because the heads of one unit alone come near 60 ohm. Bench termination_check reads 49.9 ohm per side at 1 GHz (tt).
   * - transconductor
     - Folded cascode with an NMOS input pair and resistor-sensing common-mode feedback, described in ``doc/blocks/transconductor.rst``.
   * - switch_bank
     - Eight nfet_01v8_lvt integration switches (w=12 nf=4, 107 ohm at a 0.6 V leg) in one row and an nfet_01v8_lvt dump switch (w=16 nf=4). Read gates are nfet_01v8 w=32 with pfet_01v8 w=32 and reset gates nfet_01v8 w=32 with pfet_01v8 w=64, each about 50 ohm near vcmo, driven through local inverters.
   * - cap_array
     - One leg: 24 fixed unit cells of cap_mim_m3_1 (w=l=3.86, 32.2 fF) and six binary groups of the same cell, each hung from the leg through a transmission gate whose width follows the group. Written by ``tools/gen_cap_array.py``. Bench output_node reads 2.05 pF for one leg at code 32 with its wiring and gates (tt).
   * - phase_generator
     - Static CMOS divide-by-two, Johnson frame counter, retimed enables and sized drivers, described in ``doc/blocks/phase_generator.rst``.
   * - bias
     - iref lands on an NMOS diode (w=10 l=1), and a PMOS mirror sources 100 uA into ign. A ladder of six 1.5 kohm res_high_po units sets vcmi at 2 vdd/3 and vcmo at vdd/3, decoupled by 3.6 pF and 1.8 pF of MIM.

Figures
-------

Figures come from the CI run of ``signoff run`` on the schematic with estimated wiring, at the corners of the specification (tt: 1.8 V, 27 C; ss_cold: ss, 1.7 V, -40 C, high resistance and capacitance; ff_hot: ff, 1.9 V, 85 C, low resistance and capacitance). The tone is 1.010 GHz at -30 dBm with LO at 1 GHz, and code 32 unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 34 14 13 13 13

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Image rejection, dB
     - at least 25
     - 31.2
     - 37.4
     - 31.8
   * - Untrimmed gain, dB
     - at least 20
     - 22.3
     - 15.6
     - 20.1
   * - Trimmed gain, dB (code)
     - 22 to 26
     - 23.9 (16)
     - 16.4 (9)
     - 21.8 (11)
   * - Largest trim step, dB
     - at most 0.5
     - 0.15
     - 0.37
     - 0.11
   * - Out-of-band IIP3, dBm
     - at least -12
     - -7.9
     - -11.5
     - -9.5
   * - Desense under a -27 dBm blocker, dB
     - at most 1
     - 0.24
     - -0.63
     - 0.35
   * - Noise figure (estimate), dB
     - at most 12
     - 12.2
     - 10.6
     - 13.9
   * - Supply power, mW
     - at most 28 at tt
     - 20.7
     - 17.3
     - 23.0
   * - CMFB phase margin, deg
     - at least 45
     - 110
     - no crossing
     - no crossing

The noise figure is an estimate from ``.noise`` of the termination and transconductor, folded through the sampler's alias response, plus the kT/C of reset and read. ngspice has no periodic noise analysis. At tt the transconductor's share of the noise factor is 11.6, against 6.2 in the plan's budget.

.. image:: plots/if_output_tt.png
   :alt: I and Q samples over 100 ns and the spectrum of I + jQ, tt

The plot is made by ``tools/plot_datasheet.py`` from the IF samples of bench main at tt in the CI run. The wanted tone sits at +10 MHz with Q lagging I, and its image at -10 MHz is 31 dB lower.

First cut against the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity
     - Plan
     - First cut (schematic, tt)
     - Source of the figure
   * - Gm per side
     - 22 mS
     - 19.3 mS
     - bench transconductor_ac
   * - Input common mode vcmi
     - 0.9 V
     - 1.2 V (2 vdd/3 from the ladder)
     - bias block, see below
   * - Cs at code 32 (one leg with its wiring)
     - 1.8 pF
     - 2.05 pF
     - bench output_node
   * - Cp, one output
     - at most 0.1 Cs
     - 169 fF, Cp/Cs = 0.082
     - bench output_node
   * - Gap between windows
     - 5 to 30 ps
     - 17.1 to 22.0 ps (8.2 to 23.3 ps over the three corners)
     - bench phase_timing
   * - Transconductor input noise
     - 4kT x 62 ohm differential
     - 4kT x 121 ohm
     - bench transconductor_ac
   * - Power, whole macro
     - 25 mW
     - 20.7 mW
     - bench main
   * - Phase generator power
     - 5.5 mW
     - 3.89 mW
     - bench phase_timing

The input pair needs about 0.8 V of gate-source voltage at its planned current, so a 0.9 V input common mode leaves the 7 mA tail only 0.1 V. The bias ladder therefore taps vcmi at 2 vdd/3 (1.2 V at 1.8 V) instead of vdd/2, and vcmo stays at vdd/3. The ladder draws 200 uA so that vcmo sees 2 kohm during the reset of the legs. The bias block sources 100 uA into the transconductor's ign pin as a current, mirrored 2:1 from iref, and does not yet shape its temperature coefficient.

The transconductor's common-mode feedback runs out of correction range at ss_cold and ff_hot, which costs gain at ss_cold and leaves the CMFB loop without a unity-gain crossing at those corners. Its noise is about twice the plan's budget, so the noise figure misses its limit at tt and ff_hot. These are listed in ``signoff/pending`` with their figures.
