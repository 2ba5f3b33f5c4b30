Real-number model
=================

The macro has a real-number SystemVerilog model, ``charge_sampler_model`` in ``model/charge_sampler_model.sv``, that runs in Icarus Verilog (``iverilog -g2012``). It follows the sampler's charge from the terminated input to the held IF pins, one 250 ps window at a time, with every parameter taken from block simulations at the corner being judged. The trim logic's testbench runs around it, and benches model and agreement measure it.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Type
     - Function
   * - rf
     - input real
     - Differential emf of the 100 ohm source (V). The model applies the termination
   * - code
     - input int
     - Trim code, clamped to 0..63. A new code takes effect at the next frame
   * - ifi, ifq
     - output real
     - ifip - ifin and ifqp - ifqn (V about the common mode), changed at the end of slot 11 and held until the next read
   * - frame
     - output logic
     - 250 MHz, high in slots 0 to 7. Its rising edge ends slot 15, where the ADC samples ifi and ifq

The parameter ``PARAMS`` names the parameter file (default ``model.params`` in the working folder). The model starts in slot 8 with frame low, so the first rising edge of frame falls at 2 ns.

``model/tone_source.sv`` drives rf with the sum of up to three tones, ``set_tone(index, hertz, volts, radians)`` setting one at run time (volts of differential emf). A tone of available power P (W) has an emf amplitude of sqrt(8 x 100 x P).

Equations
---------

The terminated differential voltage is v = rf rin / (50 + rin). With vd = v_outp - v_outn the differential output voltage, the transconductor draws

    i = Gm v (1 - 4 v^2 / (3 A^2)) (1 + gm_swing vd^2) + go3 vd^3 + go5 vd^5

out of outp and drives it into outn. A is the amplitude of v at which the input cubic's IIP3 lies, gm_swing is the loss of Gm as the cascodes lose headroom, and go3 and go5 are the output conductance's growth with swing. Each output node also has Cp and the linear output conductance go to the common mode. In each integration window the node is joined through the switch to one leg of capacitance Cs(code):

    Cp dv_out/dt = -/+ i - go v_out - gsw (v_out - v_leg)

    Cs dv_leg/dt = gsw (v_out - v_leg)

    gsw = (1 + switch_slope u + switch_curve u^2) / Rsw, with u = (v_out + v_leg) / 2

All voltages are taken about vcmo. The switch's conductance is held at 5% of 1/Rsw where the quadratic would fall below it, far outside the legs' range.

Slots 0 to 7 connect outp and outn to the legs in the order phi_ip, phi_qn, phi_in, phi_qp, twice. phi_ip joins outp to leg Ip and outn to leg In, phi_in crosses them, and phi_qp and phi_qn do the same on the Q legs. The charge that Cp carries from one window merges with the next leg as it connects. Through slots 8 to 15 the dump holds outp and outn together. At the end of slot 11 each leg shares its charge with the 1 pF of its IF pin, and at the end of slot 14 the reset returns the legs to the common mode.

Cs(code) is cs_fixed plus cs_bitK for every bit K set in the code.

Every window is taken in 10 steps of 25 ps. Each step solves the node and leg pair exactly for the input held at its value at the step's midpoint, and for gsw and the output terms held at their values at the step's start. This is stable for any Rsw and keeps the charge. The gain at tt moves by less than 0.01 dB from 10 to 100 steps a window, and the out-of-band IIP3 at tt by 0.15 dB from 10 to 40 steps. rf must therefore change half a step off the 25 ps grid, as tone_source does, or the model reads it in the same time step as it changes.

Parameters
----------

``tools/model_bench.py`` runs three decks through the corner's header and netlist, with the transconductor and switch bank extracted and the other blocks schematic, and writes ``model.params`` (``name = value`` in SI units, one per line) into the run folder.

.. list-table::
   :header-rows: 1
   :widths: 14 46 12 12 12

   * - Parameter
     - Measurement
     - tt
     - ss_cold
     - ff_hot
   * - gm
     - Current into one held output per volt across inp and inn at 1.01 GHz (``bench/model_blocks.sp``)
     - 21.4 mS
     - 22.1 mS
     - 20.3 mS
   * - iip3_amplitude
     - Tone amplitude across inp and inn times the square root of the fundamental-to-IM3 current ratio, two tones of -20 dBm at 1.00 and 1.01 GHz, outputs held (``bench/model_two_tone.sp``)
     - 482 mV
     - 386 mV
     - 481 mV
   * - go, cp
     - Real and imaginary part of one output node's admittance at 1.01 GHz, with every switch open and the legs and wiring of the macro
     - 188 uS, 181 fF
     - 151 uS, 187 fF
     - 231 uS, 170 fF
   * - rsw
     - One integration switch on, both sides at vdd/3, at 100 MHz
     - 108 ohm
     - 117 ohm
     - 101 ohm
   * - rin
     - Shunt resistance that gives the same terminated amplitude as the termination with the transconductor's input and the pin wiring across it, at 1.01 GHz
     - 45.5 ohm
     - 49.9 ohm
     - 40.6 ohm
   * - cs_fixed
     - One leg at code 0 with its switch junctions and wiring, at 100 MHz
     - 424 fF
     - 467 fF
     - 382 fF
   * - cs_bit0 to cs_bit5
     - One cap_array alone with bit K on, less the same at code 0, at 100 MHz
     - 46 fF to 1.45 pF
     - 53 fF to 1.67 pF
     - 41 fF to 1.27 pF

   * - go3, go5
     - Cubic and fifth-order terms of a least-squares fit (orders 0 to 5) of the current into outp against vd from -0.5 to 0.5 V, input at rest, the CMFB holding the common mode (``bench/model_output.sp``)
     - 136, 261 uA/V^3, uA/V^5
     - 126, 148
     - 117, 327
   * - gm_swing
     - Square term of a fit (orders 0 to 4) of Gm at 1.01 GHz against vd from -0.5 to 0.5 V, relative to Gm at vd = 0
     - -0.017 /V^2
     - -0.010
     - -0.026
   * - switch_slope, switch_curve
     - Linear and square terms of a fit of one integration switch's conductance against its voltage about vcmo from -0.25 to 0.25 V, relative to its conductance at vcmo
     - -1.77 /V, -0.96 /V^2
     - -2.75, -1.69
     - -1.32, -0.56

The output terms are quasi-static. A fit that misses its sweep by more than 2% of the sweep's largest value fails the bench, as does a sweep with fewer than 9 points or one that does not cover its range. The deck also prints vcmo (0.600, 0.567 and 0.633 V), the output conductance at DC (168, 137 and 212 uS per side) and the switch's resistance at vcmo (108, 117 and 101 ohm).

The legs are measured at 100 MHz and not at 1.01 GHz. A group's gate hides 8% of the group at 1.01 GHz (1.34 against 1.45 pF for bit 5 at tt), but each group settles through its gate long before the read, so the read sees the whole capacitance, and with the 1.01 GHz values the model read 0.9 dB above the transistors at tt. In the same way rin includes the transconductor's input capacitance, which lowers the terminated amplitude by 0.4 dB at tt against the termination alone (49.9 ohm, printed as model_termination_ohm).

Gain at code 32
---------------

.. list-table::
   :header-rows: 1
   :widths: 50 14 14 14

   * - Term (model at tt)
     - Budget
     - Model
     - Cause
   * - Ideal FIR gain, Gm and Cs(32) of the corner
     - 26.8 dB
     - 26.26 dB
     - Cs(32) is 1.88 pF against 1.8
   * - Input capacitance of the transconductor
     - 0
     - -0.42 dB
     - rin
   * - Read charge sharing with 1 pF at 10 MHz
     - -0.2 dB
     - -0.24 dB
     -
   * - Cp recursion
     - -2.0 dB
     - -2.02 dB
     - Cp/Cs = 0.096
   * - Switch resistance
     - 0
     - -0.11 dB
     - rsw with Cp
   * - Output conductance and CMFB sense
     - -0.1 dB
     - -0.46 dB
     - 5.3 kohm per side
   * - Model gain
     - 24.5 dB
     - 23.0 dB
     -

Each term is the step in the model's gain as one parameter after another takes its value, in the order of the table. The transistor main bench reads 22.86 dB at tt, code 32.

Benches
-------

Bench model (``tools/model_bench.py inband``) prints the parameters, the model's gain at code 32 for a -30 dBm tone at 1.010 GHz (gain_db, from the +10 MHz bin of I + jQ over 200 to 1200 ns, against the matched terminated amplitude), and the in-band IIP3 from two tones at 1.004 and 1.007 GHz of -30 dBm each. The IM3 products fall on +1 and +10 MHz. A joint fit of DC, the tones, the products and their images over 1 us gives each product against the tone next to it, and inband_iip3_dbm is the lower of the two. A second record at -25 dBm gives im3_slope, which is 3 for the model's cubic.

The output terms bring the model's in-band IIP3 at code 32 down from the transconductor's own +1.0 dBm to -7.3 dBm at tt, -11.3 dBm at ss_cold and -6.1 dBm at ff_hot, and raise the slope of the IM3 to between 3.5 and 4.6, because go5 contributes at these levels.

Bench agreement (``tools/model_bench.py agreement``) runs the same parameters and the model's gain beside one transient of ``bench/main.sp`` at the corner, and prints gain_error_db as the magnitude of their difference. The transistor gain is read exactly as bench main reads it, from 150 to 250 ns.

``tools/model_bench.py params --out FILE`` runs only the block simulations, and ``tools/model_bench.py curves --params FILE`` writes ``build/model/gain_frequency.csv`` (0.75 to 1.25 GHz, LO 1 GHz), ``gain_code.csv`` and ``oob_iip3.csv`` (f1 = 1 GHz + d, f2 = 1 GHz + 2d - 10 MHz, d from 50 to 200 MHz). A tone whose IF falls on DC or on 125 MHz shares its bin with its image, so those points of the frequency curve hold both. Offsets whose IM3 bin coincides with another product are left out. ``tools/model_bench.py oob --params FILE --code N`` prints the gain and the out-of-band IIP3 for tones of -30 dBm at 1.10 and 1.19 GHz, read against the gain of a lone 1.010 GHz tone as bench oob_iip3 reads it.

Out-of-band IIP3
----------------

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 18 18

   * - Corner
     - Code
     - Transistors
     - Model
     - Input cubic alone
   * - tt
     - 25
     - -8.83 dBm
     - -5.97 dBm
     - +1.07 dBm
   * - ss_cold
     - 20
     - -11.57 dBm
     - -9.46 dBm
     -
   * - ff_hot
     - 28
     - -6.84 dBm
     - -4.64 dBm
     -

At tt, code 25, each output term alone with the input cubic gives -2.4 dBm (go3 and go5), -4.8 dBm (switch) and -0.1 dBm (gm_swing). The model stays 2.1 to 2.9 dB above the transistors. It leaves out the even-order terms of each side, which the CMFB cannot cancel at the tones' difference frequency, the junction capacitance of Cp against voltage, the CMFB's own dynamics, and the dump switch.

The trim logic's testbench reads one parameter file per corner from ``tests/cases/model_params``.
