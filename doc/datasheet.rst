MoreBand charge sampler datasheet
=================================

The charge sampler is the receive front end of a SAW-less multi-band radio on SKY130. It downconverts a band around the LO to a complex IF by integrating the RF current in LO quarter periods with the weights +1, -j, -1, +j, so one block mixes, filters and decimates. The LO is half the 2 GHz input clock, the centre frequency follows the clock, and a 6-bit capacitor code trims the conversion gain once in production.

All figures on this page come from the schematic with estimated wire loads. No block is drawn yet.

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

Each leg is a fixed part of 24 unit MIM cells (32.2 fF each) and six binary groups of the same unit, switched at their bottom plates. An unselected group floats on a weak PMOS keeper at vdd, which keeps the switch junction reverse-biased. Code 32 gives 56 units (1.80 pF), code 0 gives 24 units (+7.3 dB by the capacitor ratio) and code 63 gives 87 units (-3.8 dB). The tester procedure and the SAR trim logic are not built yet. The trim testbench searches with six comparisons, MSB first, at 27 C and 1.8 V of the corner's process, with the threshold half a nominal step below the 24 dB target, and then holds the code at the corner.

Figures
-------

FIGURES_PLACEHOLDER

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
     - 1.92 pF
     - bench output_node
   * - Cp, one output
     - at most 0.1 Cs
     - 169 fF, Cp/Cs = 0.088
     - bench output_node
   * - Gap between windows
     - 5 to 30 ps
     - 17.1 to 22.0 ps
     - bench phase_timing
   * - Transconductor input noise
     - 4kT x 62 ohm differential
     - 4kT x 121 ohm
     - bench transconductor_ac
   * - Power, whole macro
     - 25 mW
     - 20.4 mW
     - bench main
   * - Phase generator power
     - 5.5 mW
     - 3.67 mW
     - bench phase_timing

The input pair needs about 0.8 V of gate-source voltage at its planned current, so a 0.9 V input common mode leaves the 7 mA tail only 0.1 V. The bias ladder therefore taps vcmi at 2 vdd/3 (1.2 V at 1.8 V) instead of vdd/2, and vcmo stays at vdd/3. The ladder draws 200 uA so that vcmo sees 2 kohm during the reset of the legs. The bias block sources 100 uA into the transconductor's ign pin as a current, mirrored 2:1 from iref, and does not yet shape its temperature coefficient.

The transconductor's common-mode feedback runs out of correction range at ss_cold and ff_hot, which costs gain at ss_cold and leaves the CMFB loop without a unity-gain crossing at those corners. Its noise is about twice the plan's budget, so the noise figure misses its limit at tt and ff_hot. These are listed in ``signoff/pending`` with their figures.
