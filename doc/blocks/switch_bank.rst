Switch bank
===========

The switch bank is the charge-sampling core. Eight nfet_01v8_lvt integration switches connect the transconductor outputs outp and outn to the four sampling legs, one LO quarter period at a time, and the dump switch shorts outp to outn in slots 8 to 15. On each leg a read transmission gate moves the charge onto the IF pin, and an nfet_01v8_lvt reset switch then clears the leg to vcmo. A local inverter makes readb for the PMOS halves of the read gates. The subcircuit is ``switch_bank`` in ``spice/switch_bank.spice``.

The block is drawn in Magic by ``layout/switch_bank.tcl``. The script places the kit's own device generators (the sky130 procedures that Magic loads with the sky130A technology) and wires them with plain paint and contacts. ``make layout-switch_bank`` writes ``build/layout/switch_bank.gds``, and ``signoff/switch_bank.toml`` simulates the netlist that Magic extracts from it in place of the schematic.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 50

   * - Port
     - Direction
     - Pin
     - Function
   * - vdd, vss
     - supply
     - left, metal1
     - vss is the only net that taps the substrate. The PMOS wells are on vdd
   * - outp, outn
     - input
     - top, metal3
     - Transconductor outputs, about 0.6 V
   * - csip, csin, csqp, csqn
     - inout
     - bottom, metal3
     - Sampling legs, to the four cap_array instances
   * - ifip, ifin, ifqp, ifqn
     - output
     - bottom, metal3
     - Held IF samples, to the ADC
   * - vcmo
     - input
     - right, metal3
     - Reset level of the legs, 0.6 V
   * - phi_ip, phi_qn, phi_in, phi_qp
     - input
     - left, metal4
     - Integration windows from the phase generator
   * - dump
     - input
     - top, metal3
     - Dump switch gate, high from the end of slot 7 to the start of slot 0
   * - read, reset
     - input
     - left, metal1
     - Read in slots 10 and 11, reset in slots 13 and 14

phi_ip connects outp to csip and outn to csin, phi_in crosses them, and phi_qp and phi_qn do the same for the Q legs. Every port is labelled on metal in the top cell, in the order of the subcircuit.

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 24 34 42

   * - Instances
     - Device (um)
     - Reason
   * - xip_p, xin_p, xqp_p, xqn_p, xip_n, xin_n, xqp_n, xqn_n
     - nfet_01v8_lvt w=12 l=0.15 nf=4
     - 107 ohm at a 0.6 V leg, 170 ohm at 0.8 V. The output is on the two inner strips
   * - xdump_a to xdump_d
     - nfet_01v8_lvt w=4 l=0.15 nf=1, four in parallel
     - w=16 in all, for the full differential current during slots 8 to 15
   * - xrd_*_n, xrd_*_p
     - nfet_01v8 and pfet_01v8 w=32 l=0.15 nf=8
     - Read gate, about 50 ohm at 0.6 V and 110 ohm at 0.8 V
   * - xrs_*_a, xrs_*_b
     - nfet_01v8_lvt w=32 l=0.15 nf=8, two in parallel
     - Reset switch of w=64, 18 to 27 ohm over vcmo ±0.25 V at tt and 19 to 37 ohm at ss_cold
   * - xrdn, xrdp
     - nfet_01v8 w=4 nf=2, pfet_01v8 w=8 nf=2
     - readb, drives four 32 um PMOS gates

The schematic is written as the layout is drawn. The dump switch is four single-finger devices of w=4 rather than one w=16 nf=4 device, and each reset switch is two devices of eight fingers rather than one w=64 nf=16 device, since LVS compares only width and length. A single finger on the axis of the row is the only form in which the two sides of the dump switch are mirror images, at the cost of 4.64 um² of drain on each output (2.32 um² on outp and 3.48 um² on outn as one device). The schematic carries no estimated wiring, because the extraction gives it.

Reset switch
------------

After the read, the reset switch must clear the leg to vcmo within slots 13 and 14 (500 ps). Any residue is added to the next frame's integration, which turns the leg into a leaky integrator whose gain rises with Cs, so it lifts the gain of the large codes and compresses the trim range. The transmission gate used before (nfet_01v8 w=32 with pfet_01v8 w=64 and a local resetb inverter) measures about 50 ohm near vcmo and 80 ohm at 0.85 V at tt. It left 8.1% of the leg difference after the reset at code 32 (scratch run of the main testbench at tt, schematic, revision 6a2e6a5), and code 63 read -2.3 dB about code 32 at tt (trim bench, schematic, revision 530c578), against the 3.5 dB that the trim needs.

The read value lies within vcmo ±0.25 V and vcmo is about 0.6 V, so an NMOS alone conducts over the whole range, and an lvt device has ample gate drive even at ss_cold and 1.7 V. The reset is therefore one nfet_01v8_lvt of w=64 on each leg, with no PMOS and no resetb inverter.

The effect is seen most directly in a scratch testbench at tt. An ideal transconductor (22 mS per side, with 10 kohm from each output to vcmo) drives the switch bank, the phase generator of revision 6a2e6a5 clocks it, and plain capacitors replace the four cap_array instances. The table gives the gain change when the leg is doubled from 2 pF to 4 pF, for which an exact 1/Cs law gives -6.02 dB. The 100 fF column adds that capacitance to each output, and the charge sharing with it flattens the law for every reset.

.. list-table::
   :header-rows: 1
   :widths: 46 20 20

   * - Reset of each leg (gain change from 2 pF to 4 pF, tt)
     - 1 fF per output (dB)
     - 100 fF per output (dB)
   * - Transmission gate, schematic
     - -4.09
     - -3.78
   * - Transmission gate, extracted layout
     - -3.76
     - -3.48
   * - nfet_01v8_lvt w=64, schematic
     - -5.22
     - -4.77
   * - nfet_01v8_lvt w=64, extracted layout
     - -5.00
     - -4.58
   * - Ideal switch
     - -5.51
     - -5.03

Doubling the reset driver of that phase generator moved the lvt figures by less than 0.05 dB, so its driver did not limit the reset at tt. For the transmission gate, the same doubling together with a resetb inverter three times wider gave -3.76 dB at 1 fF, no better than -4.09 dB.

In the whole macro at tt, with the other blocks as in revision dd089ef, the lvt switch lowers the large codes and leaves the small ones, so the trim range widens at both ends:

.. list-table::
   :header-rows: 1
   :widths: 52 18 18

   * - Figure at tt (switch bank extracted)
     - Transmission gate
     - nfet_01v8_lvt w=64
   * - Bench trim, code 0 about code 32 (dB)
     - +4.69
     - +4.90
   * - Bench trim, code 63 about code 32 (dB)
     - -3.39
     - -3.79
   * - Bench trim, trimmed code and held gain
     - 25, 23.97 dB
     - 25, 23.95 dB
   * - Bench main, gain at code 32 (dB)
     - 23.61
     - 23.50

The trim_range_down row (at least 3.5 dB) is therefore met at tt. The trim bench was not run at ss_cold and ff_hot. The benefit depends on the rest of the macro. With the blocks of revision 6a2e6a5 the same change lowered every code and narrowed the range instead (failure note "Trim range held back by the reset transmission gates").

Floorplan
---------

.. image:: ../plots/switch_bank_layout.png

The integration switches sit in one row across the top of the block, outp on the left half and outn on the right half, which is its mirror image about the vertical axis. From the left, the outp half holds xip_p, xqp_p, xqn_p and xin_p. This order puts the two switches of every leg four places apart, so the four legs see the same wiring. The dump switch is a column of four single fingers on the axis, above the row, with its gate on the axis itself. outp and outn each run as a metal2 bus through the inner strips of their half and rise in metal3 beside the dump column to the top edge, taking the dump strips on the way. The four phase buses run in metal4 over the whole row, so each phase line has the same length and two taps in mirrored places.

Below the row, four metal2 tracks join the two switches of each leg and feed a metal3 line down a column of the gate array. The array has one column per leg (csip, csqp, csqn, csin from the left) and four rows: the two halves of the reset switch at the top, then the read NMOS and the read PMOS. Each row has one metal1 gate line along it, and the two reset gate lines are joined at the left edge. The vcmo side of each reset row is one metal2 line along the row. The read rows are placed at the bottom, next to the pins, so that the metal3 line of each IF pin runs past the read rows only and stays clear of the leg line over the reset rows. The readb inverter stands in a column at the left of the read rows.

Every device has the generator's own guard ring, which is its substrate or well tap. Rings of neighbours in the row and in the array are shared. All PMOS devices sit in one n-well.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Layer
     - Use
   * - metal1
     - Diffusion strips, gate lines and bars, supply straps over the rings
   * - metal2
     - Output buses, leg and pin bars across the strips, leg tracks, vcmo lines
   * - metal3
     - Output risers, leg and IF lines, dump gate line, inverter lines, vcmo
   * - metal4
     - Phase buses

A poly bar joins the tops of the fingers of each device, because at l=0.15 the generator contacts the fingers alternately at the top and the bottom. On the integration switches and the gate array, the metal1 of a strip covers only the 60% of its length next to its own bus, so that the metal1 of the two terminals overlaps over 20% of the strip instead of the whole of it. Together with the shorter metal1 on the dump strips, this cut the wiring capacitance of outp from 20.3 fF to 15.3 fF (``signoff run signoff/switch_bank.toml --only pex``). The current of the rest of the strip flows in local interconnect, which adds about 4 ohm to each integration switch by a hand estimate, since the extraction gives no resistance. The dump strips keep metal1 over their middle half, the same on both sides.

Extracted capacitance
---------------------

Magic extracts capacitance only. The wiring capacitance of each net, to every other net and to the substrate, from the extracted layout:

.. list-table::
   :header-rows: 1
   :widths: 30 16 50

   * - Net
     - Wiring (fF)
     - Largest parts (fF)
   * - outp, outn
     - 15.3 each
     - 5.9 to the four legs, 3.1 to vss, 2.2 to each other, 2.1 to dump, 2.0 to the phases
   * - csip, csin
     - 30.2 each
     - 8.4 to its IF pin, 7.9 to 8.1 to vcmo, 2.2 to a neighbouring leg, 1.7 to reset
   * - csqp, csqn
     - 30.7, 30.8
     - as csip
   * - ifip, ifin, ifqp, ifqn
     - 12.5 to 12.7
     - 8.4 to its leg
   * - phi_ip, phi_qn, phi_in, phi_qp
     - 8.4, 10.3, 8.8, 10.1
     -
   * - dump
     - 6.2
     -
   * - read, readb
     - 18.4, 18.6
     -
   * - reset
     - 30.2
     - 16.9 to vss, 6.1 to vcmo, 6.9 to the four legs
   * - All wiring (figure switch_bank.wiring_fF)
     - 243.5
     -

The block measures 28.8 by 48.95 um, 1410 um² (figure switch_bank.area_um2).

The load that each control line puts on the phase generator, gates and wiring together, is the charge drawn by a step from 0 to vdd divided by vdd, with the legs, outputs and vcmo held at 0.6 V. Figures from a scratch testbench on the extracted layout:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - Line
     - tt (fF)
     - ss_cold (fF)
     - ff_hot (fF)
   * - phi_ip, phi_qn, phi_in, phi_qp
     - 32 to 34
     - 30 to 32
     - 34 to 36
   * - dump
     - 22
     - 21
     - 23
   * - read
     - 161
     - 151
     - 170
   * - reset
     - 286
     - 265
     - 305

The reset line carried 179 fF at tt with the transmission-gate reset and its local inverter.

Results
-------

The row main_function_drawn runs the main testbench (1.010 GHz tone at -30 dBm, code 32) on the whole macro with the switch bank extracted and every other block schematic. Figures from ``signoff run signoff/switch_bank.toml``, and for the schematic from ``signoff sim signoff/switch_bank.toml main --schematic`` at each corner, with the other blocks as they stand in revision dd089ef:

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 14

   * - Figure (bench main)
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Image rejection, extracted, dB
     - at least 25
     - 31.74
     - 31.30
     - 31.96
   * - Image rejection, schematic, dB
     -
     - 32.36
     - 32.01
     - 32.64
   * - Gain, extracted, dB
     -
     - 23.50
     - 23.24
     - 23.49
   * - Gain, schematic, dB
     -
     - 23.89
     - 23.61
     - 23.90
   * - Supply power, extracted, mW
     -
     - 22.6
     - 19.8
     - 25.3

The extracted wiring costs about 0.4 dB of gain and 0.6 to 0.7 dB of image rejection, through the larger output node.

At the crossings of the supply and temperature ranges, from ``signoff sim signoff/switch_bank.toml main`` with ``--at`` on the extracted layout and the same revision of the other blocks:

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 18

   * - Crossing (bench main, extracted)
     - Image rejection (dB)
     - Gain (dB)
     - Power (mW)
   * - ff, 1.7 V, 85 C (ff_hot, ``--at vdd=1.7``)
     - 31.56
     - 22.90
     - 21.4
   * - ss, 1.7 V, 85 C (ss_cold, ``--at temp=85``)
     - 30.40
     - 20.85
     - 21.0

The testbench output_node (every switch open, code 32) measures the output node Cp of the whole macro and the leg capacitance Cs:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - Figure (bench output_node)
     - Cp (fF)
     - Cs (pF)
     - Cp/Cs
   * - tt, extracted
     - 161.0
     - 1.878
     - 0.086
   * - tt, schematic
     - 142.5
     - 1.848
     - 0.077
   * - ss_cold, extracted
     - 168.2
     - 2.138
     - 0.079
   * - ff_hot, extracted
     - 149.0
     - 1.648
     - 0.090

The extracted wiring of the block adds 18.4 fF to each output, and the schematic carries no wiring estimate for the block. Of the output node, 53.1 fF per side is the switch bank's own (devices and wiring, extracted, from a scratch AC testbench of the block alone at tt), the same as with the transmission-gate reset, because the integration row is unchanged.

Sign-off
--------

``signoff/switch_bank.toml`` is a configuration of kind analog. Its library holds the switch bank alone, with its schematic and layout, and the other blocks reach every simulation as schematics through ``spice.include``, so the main testbench, which includes ``spice/charge_sampler.spice``, runs on the extracted switch bank and the schematic of everything else. Beside zero DRC errors in Magic and the kit's KLayout deck and an LVS match, the run extracts the capacitance and holds image rejection at every corner. The configuration also carries the testbench output_node, which has no row of its own there. CI must build the layout (``make layout-switch_bank``) before the run.

The planted fault ``tests/faults/switch_bank_dump_strap.patch`` draws the substrate strap of the row in one piece across the axis, through the bottom gate contact of the dump switch, and LVS must refuse it (failure note "Switch bank dump gate shorted to the substrate strap").

``tools/plot_layout.py`` draws ``doc/plots/switch_bank_layout.png`` from the GDS with the klayout module of ``$PYTHON_EXE``.
