Bias
====

The bias block turns the 50 uA bench reference into the transconductor's 100 uA bias current and makes the two common-mode references. vcmi follows a replica of the transconductor's input device and is driven by a PMOS pass device held to the replica by a small amplifier, so that the input couplings charge quickly at power-up. vcmo is vdd/3 from a resistor ladder. The block contains no self-biased loop: every current is a mirror of iref. The subcircuit is ``bias`` in ``spice/bias.spice``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - iref
     - input
     - 50 uA from the bench, flowing in, with 1 Mohm and 1 pF beside it
   * - ign
     - output
     - 100 uA sourced into the transconductor's reference diode
   * - vcmi
     - output
     - Input common mode for the termination, from the input-device replica
   * - vcmo
     - output
     - Output common mode, vdd/3 with 2 kohm source resistance and 3.6 pF of decoupling

Design
------

iref lands on a diode (xn0, nfet_01v8 l=1). A 1:1 copy feeds a PMOS diode (xpm, l=1, 40 um wide so that the copy keeps its drain voltage at ss_cold), and two PMOS units of the same size source ign. The same PMOS line feeds the replica stack and the bias of the vcmi amplifier.

The replica stack copies one fiftieth of an input device (xir, nfet_01v8_lvt w=5 l=0.15) at one fiftieth of its current (58 uA). Its source resistor xrr (7.4 kohm) is fifty times the input degeneration plus about 0.25 V for the tail, so vcr sits where the input pair needs its gates and the tail keeps 0.22 to 0.25 V at every corner.

An NMOS follower cannot drive vcmi, because at ss_cold and 1.7 V its gate would have to sit about 1.9 V above ground. vcmi is instead driven by a PMOS pass device (xbp, pfet_01v8 w=40 l=0.15), whose gate comes from an NMOS-input amplifier that compares vcmi with vcr. The amplifier's PMOS mirror is pfet_01v8_lvt, which keeps its input range up to about 1.3 V at ss_cold. A 100 uA sink (xbq) keeps the pass device conducting, and 1.8 pF of MIM decouples vcmi. While the input couplings charge, the pass device sources several mA.

The loop of the vcmi buffer was checked with a Tian probe at the gate of xba, in a scratch run with the bench's source, couplings, termination and transconductor as its load. It has 42 to 48 dB of gain at low frequency and 91 to 95 degrees of phase margin, with unity gain between 17 and 34 MHz, at tt, ss_cold, ff_hot and the three crossings.

With a plain mirror of iref the transconductor's Gm already stays within the plan's temperature allotment (see its reference page), so ign carries no temperature-shaped share. A peaking current source tried as that share rose only about 0.16 %/K and moved Gm by less than 0.1 dB.

Results
-------

Figures are from the schematic (scratch runs of the block with the termination and transconductor at each corner, and bench ``bias_startup``).

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - vcmi (V)
     - 1.109
     - 1.209
     - 1.003
   * - vcmo (V)
     - 0.600
     - 0.567
     - 0.633
   * - ign (uA)
     - 97.0
     - 94.2
     - 99.1
   * - Supply current, ign included (mA)
     - 0.55
     - 0.52
     - 0.60
   * - vcmi within 1% after the supply ramp (ns, bias_startup vcmi_ns)
     - 67
     - 119
     - 52

ign is 3% below 100 uA at tt, of which 1.5% is the reference current lost in the bench's 1 Mohm. The transconductor's common-mode loop absorbs the difference.
