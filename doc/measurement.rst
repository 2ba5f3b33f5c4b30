IF and noise measurement
========================

The macro delivers one complex sample z = I + jQ per 4 ns frame, where I = v(ifip) - v(ifin) and Q = v(ifqp) - v(ifqn). Gain, image rejection, IIP3 and desense of the transistor testbenches are measured on these samples by ``tools/ifmeasure.py``. The noise figure cannot be simulated directly, because ngspice has no periodic noise analysis and its devices are silent in transient, so it is estimated by ``tools/noisefold.py`` from ``.noise`` spectra, the alias response of the sampler and the kT/C terms.

Sampling the IF
---------------

A testbench writes one text file from its control section with ``set wr_singlescale``, ``set wr_vecnames`` and ``wrdata FILE ifi ifq frame``. The first line names the columns. Time steps are the simulator's own and need not be uniform.

.. list-table::
   :header-rows: 1
   :widths: 12 60

   * - Column
     - Content
   * - time
     - Simulation time (s)
   * - ifi
     - v(ifip) - v(ifin), the differential I output (V)
   * - ifq
     - v(ifqp) - v(ifqn), the differential Q output (V)
   * - frame
     - The macro's frame port, 0 to vdd, high in slots 0 to 7 of each frame and rising at the end of slot 15

The IF pins hold the value read until the next read, and the ADC samples them on the rising edge of frame, at the end of slot 15. The measurement samples in the same way and never uses a net inside the macro, so it follows whichever frame the dividers start in. An edge of frame is a rise through half of its swing (the midpoint of its minimum and maximum), found by linear interpolation between time points. Ringing near the threshold is ignored, because an edge counts only after frame has been below a quarter of its swing. Each sample is ifi and ifq at the edge, by linear interpolation.

The sample instants are then placed on a 4 ns grid. The grid phase is the median phase of all instants, refined by the mean error of those within 250 ps of it, and every such instant takes its grid time as its nominal time. An instant further from the grid, for example after a glitch of frame during start-up, keeps its own time. Any window that holds it then fails, while windows elsewhere in the record can still be measured.

Frequencies and fit
-------------------

With the LO at 1 GHz and an output rate of 250 MS/s, an RF frequency f appears in z at (f - 1 GHz) wrapped into [-125 MHz, 125 MHz). The wanted tone at 1.010 GHz lands at +10 MHz, with Q lagging I, and its image at -10 MHz. A tone at 0.990 GHz lands at -10 MHz.

The complex amplitudes c(f) are fitted by least squares over the samples whose nominal time lies in the half-open window [T0, T1), with one complex exponential exp(j 2 pi f t) per listed IF frequency. DC, +10 MHz and -10 MHz are always listed. Each further RF tone adds the alias of its frequency and of its image (the alias of -f). Over whole IF periods (100 ns, 25 samples) the fit equals the DFT. Over other lengths the fit still separates a DC offset from the tone, where a plain DFT over 88 ns errs by more than 0.2 dB.

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - Window
     - RF tones
     - IF frequencies (MHz)
   * - Tone, clean
     - 1.010 GHz
     - 0, +10, -10
   * - Blocked
     - 1.010 GHz, blocker at 1.1 GHz
     - 0, +10, -10, +100, -100
   * - Two-tone
     - 1.10 and 1.19 GHz, and the products 2F1 - F2, 2F2 - F1, 2F1 + F2 and 2F2 + F1
     - 0, +10 (IM3), -10, +/-100, +/-60, +/-30, +/-110, +/-20

A window must hold at least 10 samples and more samples than frequencies, its samples must follow each other at 4 ns, and the samples must cover it from end to end. The IM3 product must not share its bin with DC, a tone or another listed product.

Figures
-------

Input powers are available powers from the 100 ohm differential source. A matched source of power P gives the terminated differential amplitude A = sqrt(2 x 100 ohm x P), which is 4.47 mV at -40 dBm, 14.1 mV at -30 dBm and 20.0 mV at -27 dBm. Gains run from this terminated amplitude to the amplitude of z.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Figure
     - Definition
   * - gain_db
     - 20 log10(\|c(+10 MHz)\| / A) in the tone window (the clean window for desense)
   * - image_rejection_db
     - 20 log10(\|c(+10 MHz)\| / \|c(-10 MHz)\|) in the tone window
   * - im3_dbc
     - P_im3 - P2, where P_im3 is the available power whose terminated amplitude is \|c(IM3)\| / G, G is the linear gain of the tone window and P2 is the power of one tone of the pair
   * - iip3_dbm
     - P2 + (P2 - P_im3) / 2
   * - blocked_gain_db
     - gain_db of the 1.010 GHz tone in the blocked window
   * - desense_db
     - gain_db - blocked_gain_db, positive for a loss of gain

Command line
------------

Each command prints its figures as lines ``name = number`` and nothing else of that form. Times are in seconds, frequencies in hertz and powers in dBm.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Command
     - Prints
   * - ``ifmeasure.py tone FILE --window T0 T1 --dbm P``
     - gain_db, image_rejection_db
   * - ``ifmeasure.py iip3 FILE --tone-window T0 T1 --tone-dbm P1 --pair-window T2 T3 --pair-dbm P2 --pair-freqs F1 F2``
     - gain_db, im3_dbc, iip3_dbm
   * - ``ifmeasure.py desense FILE --clean-window T0 T1 --blocked-window T2 T3 --dbm P --blocker-freq FB``
     - gain_db, blocked_gain_db, desense_db

The command exits non-zero and prints no figure when the file is missing or lacks a column, when a line is not numeric or has the wrong number of fields, when frame has no rising edge, when a window breaks one of the rules above, or when a result is not finite. A trim testbench can import ``samples(file)``, which returns the nominal times and the complex samples, and ``window``, ``fit(times, samples, if_freqs)`` and ``tone`` from the same file.

Power-up settling
-----------------

``ifmeasure.py startup FILE --dbm P`` measures how long the macro takes to settle after its supply comes up. Windows of 12 samples (48 ns) start on every sample in turn, and each gives the gain of the 1.010 GHz tone with DC and both sidebands fitted together. A window that cannot be measured, because frame has not started or toggles off its grid, counts as unsettled. The start-up time is the start of the first window from which every later window lies within 0.2 dB of the last one, and it is printed as startup_ns with gain_db and image_rejection_db of the last window. The command fails when fewer than 25 windows at the end of the record agree, since the record then ends before the macro has settled.

Trim windows
------------

The trim bench and the two linearity benches change the code while a transient runs. In the search the trim logic moves the code through d_cosim, on the third frame edge after the rising edge of the tester's strobe, so the bench counts 3 frames and 1 ns from the strobe before the settling starts. Each decision of the search and each held code is read from a window of 12 samples that starts 7 frames after the code changes. The IF pins settle through the read charge sharing with a pole of Cadc / (Cadc + Cs) per frame, about 0.35 at code 32 and about 0.7 at code 0, where the leg is smallest. In the held transient of bench trim at tt, starting the window at code 0 two frames later moves its reading by 0.01 dB, and two frames earlier by 0.24 dB. A 12-sample window holds less than half an IF period, so the fit of DC, +10 MHz and -10 MHz is less well conditioned than a DFT over 100 ns (the error on the wanted bin is 0.55 of the sample error, against 0.29 for 12 orthogonal samples), which the noiseless transient tolerates. The unit tests hold the windows to a record whose gain steps at each code change behind that pole, with a -28 dBc image, and read each gain within 0.03 dB.

Noise figure estimate
---------------------

The sampler integrates the differential output current of the transconductor in eight windows of Ti = 250 ps with the weights +1, -j, -1, +j, +1, -j, -1, +j, window k spanning [k Ti, (k + 1) Ti] of the frame. Its charge response to a current exp(j 2 pi f t) is

   H(f) = sum over k of w_k times the integral over window k of exp(j 2 pi f t) dt.

A complex sample is one such charge divided by Cs. The output noise density at the +10 MHz IF is therefore the alias sum

   N = sum over all n of \|H(f0 + n fs)\|^2 S(\|f0 + n fs\|),

with f0 = 1.010 GHz, fs = 250 MHz and S the one-sided density of the differential short-circuit output current. The sum runs over negative n as well, where f0 + n fs is negative and S is taken at its magnitude. Only the source noise in the 1.010 GHz band (n = 0) counts as the source's, and the source is at 290 K. Source and termination noise folded in from other bands is added noise, so the noise factor is

   F = 1 + f_source_folded + f_termination + f_transconductor + f_other + f_ktc,

each share being a folded noise divided by \|H(f0)\|^2 S_source(f0).

Because the eight windows fit inside one 4 ns frame, the sum of \|H(f + n fs)\|^2 over every n is exactly 4 ns x 8 Ti, whatever f is. White noise therefore folds 2.481 times at 1.010 GHz. At the LO itself the factor is pi^2/4 = 2.467, twice for the 2 ns integration in a 4 ns frame and pi^2/8 for the odd LO harmonics. The 10 MHz offset lowers \|H(f0)\| by 0.3%, which is why the wanted-band factor is slightly higher. The alias sum is taken over every n whose frequency lies inside the sweep. The remaining response energy (the exact total less the part inside) is weighted with the density at the top of the sweep, which overstates a falling spectrum. The output reports that part of F.

Testbench
~~~~~~~~~

``bench/noise.sp`` holds the termination, the transconductor and the bias block, and its outputs are held at vcmo.

.. list-table::
   :header-rows: 1
   :widths: 25 60

   * - Element
     - Value
   * - Source
     - 100 ohm differential, two 50 ohm resistors, balanced about ground by two controlled sources from one AC source (vin), 100 pF coupling per side
   * - Bias
     - ``xbias``, fed 50 uA into iref from a source with 1 Mohm and 1 pF beside it. It makes ign (100 uA) and vcmi. Its own vcmo output is left unconnected
   * - Termination
     - ``xterm``, vcmi from the bias block
   * - Transconductor
     - ``xgm``, ign from the bias block, vcmo from a bench source at vdd/3, the value of the bias block's ladder
   * - Outputs
     - Held at vcmo through 0 V sources. Noiseless current-controlled sources turn the two currents into senp and senn, so v(senp, senn) is the differential short-circuit output current (1 V per A)
   * - Analyses
     - ``.noise`` from 1 MHz to 40 GHz at 50 points per decade with a summary at every point, an AC sweep over the same range, and an AC point at 1.010 GHz. ``.options sparse`` is set because KLU breaks ``.noise``

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - File in the run folder
     - Columns
   * - noise_spectra.txt
     - frequency, onoise_spectrum and every device contribution of the noise1 plot (V/sqrt(Hz), read as A/sqrt(Hz))
   * - noise_gain.txt
     - frequency, source_gain = \|v(senp, senn) / vin\| (A/V)
   * - noise_gm.txt
     - frequency (1.010 GHz), gm = \|v(senp, senn) / v(rfp, rfn)\| (A/V, differential current per volt of differential terminated input, twice the Gm of one side), temperature_c of the run

The source resistors are noiseless in the testbench. Their noise is put in by the post script as 4 k x 290 K x 100 ohm x source_gain^2, which holds for a balanced circuit. The plan called for source resistors at an instance temperature of 16.85 C. This ngspice adds the nominal temperature in degrees Celsius to an instance temperature in resistor noise, so such a source makes noise as at 317 K (see the failure note on the source temperature). With the source resistors noisy at the circuit temperature for one check run (bench noise, tt), their ``.noise`` contribution matched 4 k T x 100 ohm x source_gain^2 within 0.1% from 1 MHz to 40 GHz.

Device contributions are grouped by instance path. A device under ``xterm`` belongs to the termination, one under ``xgm`` to the transconductor, and any other noisy device to f_other. The parts of a device (``_thermal``, ``.id`` and the like) are left out, since its total already holds them. Every device total falls into one of the three groups. The poly resistors of the termination make noise in ``.noise`` (all 24 resistor elements of the 12 res_high_po units appear). The script fails if the termination group is empty, or if at 1.010 GHz it makes less than 0.5 T/290 of the source noise, which would mean silent resistor models.

kT/C terms
~~~~~~~~~~

Each leg is reset to vcmo before integration and keeps kT/Cs. The read shares a leg with the 1 pF ADC capacitance of its pin and leaves kT Cs / (Cadc (Cs + Cadc)) on the pin when it opens. The pin then enters the next read with the weight Cadc / (Cs + Cadc), which lifts this noise by (Cs + Cadc) / Cs against the signal, so the read is worth kT/Cadc + kT/Cs at the leg. Over the four legs and pins the complex output variance per sample is

   E\|z\|^2 = 4 kT (2 / Cs + 1 / Cadc),

with T the temperature of the run. It is white over fs, so its density is E\|z\|^2 / fs. It is referred to the input through G, the conversion gain from the terminated input to \|z\|. The share is

   f_ktc = (E\|z\|^2 / (fs G^2)) / (2 S_source(f0) / gm^2),

since a tone of terminated amplitude A gives \|z\| = G A and the source's one-sided density S at the terminated input gives 2 G^2 S at the +10 MHz bin.

Both Cs and G come from the same corner as the rest of the estimate. The noise bench (``tools/noise_bench.py``) runs ``bench/noise_leg.sp``, which reads Cs of one leg at code 32 from an AC current at 100 MHz, and a 130 ns transient of the whole macro at code 32 with a -30 dBm tone, whose gain over 30 to 130 ns is G. G therefore carries every loss of the sampler that costs signal but not kT/C (charge sharing on the output node, the sense resistors, the output conductance), and the output notes G against the ideal FIR gain Gm \|H(f0)\| / Cs. Both go to the post script in ``noise_sampler.txt`` (columns gain and cs).

Output
~~~~~~

``tools/noisefold.py RUN_FOLDER`` reads the three files, prints the line ``note: estimate from .noise plus alias folding and kT/C, not a periodic noise analysis`` and further notes (the referral gain, the source noise at the terminated input against kT0 x 100 ohm, the part of F taken beyond the sweep), then these figures.

.. list-table::
   :header-rows: 1
   :widths: 22 60

   * - Figure
     - Content
   * - nf_db
     - 10 log10(F)
   * - f_source_band
     - 1 by definition
   * - f_source_folded
     - Source noise folded from every band but 1.010 GHz
   * - f_termination
     - Folded noise of the termination
   * - f_transconductor
     - Folded noise of the transconductor
   * - f_other
     - Folded noise of devices outside both groups (the bias block and the 1 Mohm beside iref in this testbench)
   * - f_ktc
     - Reset and read kT/C referred to the input
   * - fold_white
     - Folding factor of white noise at 1.010 GHz (2.481), for reference

The script exits non-zero and prints nothing on standard output when a file or column is missing, a line is garbled or not finite, the sweep does not reach from 10 MHz or lower to 20 GHz or higher, gm, the conversion gain or the leg capacitance is not positive, the termination is silent, or the device contributions exceed the total.

The estimate leaves out the charge partition of the integration and dump switches on the output capacitance, the noise of the vcmo ladder (the testbench holds vcmo with a bench source), clock jitter and the ADC.

Results
~~~~~~~

The figures below are those that the datasheet quotes, from ``signoff sim`` of bench noise at each corner on the circuits of the revision that the README names, with the transconductor and the switch bank extracted and the other blocks schematic. The specification allows at most 12 dB.

.. list-table::
   :header-rows: 1
   :widths: 12 10

   * - Corner
     - nf_db
   * - tt
     - 10.5
   * - ss_cold
     - 9.1
   * - ff_hot
     - 11.8
