Switch bank
===========

The switch bank is the charge-sampling core. Eight nfet_01v8_lvt integration switches connect the transconductor outputs outp and outn to the four sampling legs, one LO quarter period at a time, the dump switch shorts outp to outn in slots 8 to 15, and a read and a reset transmission gate on each leg move its charge onto its IF pin and clear it to vcmo. Two local inverters make readb and resetb for the PMOS halves of the gates. The subcircuit is ``switch_bank`` in ``spice/switch_bank.spice``.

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
   * - xrs_*_n
     - nfet_01v8 w=32 l=0.15 nf=8
     - Reset gate, NMOS half
   * - xrs_*_pa, xrs_*_pb
     - pfet_01v8 w=32 l=0.15 nf=8, two in parallel
     - Reset gate, PMOS half of w=64, about 50 ohm with the NMOS near vcmo
   * - xrdn, xrdp
     - nfet_01v8 w=4 nf=2, pfet_01v8 w=8 nf=2
     - readb, drives four 32 um PMOS gates
   * - xrsn, xrsp
     - nfet_01v8 w=8 nf=2, pfet_01v8 w=16 nf=4
     - resetb, drives eight 32 um PMOS gates

The schematic is written as the layout is drawn. Against the first cut, the dump switch is four single-finger devices of w=4 instead of one w=16 nf=4 device, and each reset PMOS is two w=32 nf=8 devices instead of one w=64 nf=16 device. Widths and lengths are unchanged. A single finger on the axis of the row is the only form in which the two sides of the dump switch are mirror images, at the cost of 4.64 um² of drain on each output (2.32 um² on outp and 3.48 um² on outn before). The estimated wiring capacitors of the schematic are gone, because the extraction now gives the wiring.

Floorplan
---------

.. image:: ../plots/switch_bank_layout.png

The integration switches sit in one row across the top of the block, outp on the left half and outn on the right half, which is its mirror image about the vertical axis. From the left, the outp half holds xip_p, xqp_p, xqn_p and xin_p. This order puts the two switches of every leg four places apart, so the four legs see the same wiring. The dump switch is a column of four single fingers on the axis, above the row, with its gate on the axis itself. outp and outn each run as a metal2 bus through the inner strips of their half and rise in metal3 beside the dump column to the top edge, taking the dump strips on the way. The four phase buses run in metal4 over the whole row, so each phase line has the same length and two taps in mirrored places.

Below the row, four metal2 tracks join the two switches of each leg and feed a metal3 line down a column of the gate array. The array has one column per leg (csip, csqp, csqn, csin from the left) and five rows: read NMOS, reset NMOS, read PMOS and the two halves of the reset PMOS. Each row has one metal1 gate line along it, the vcmo side of the reset rows is one metal2 line along the row, and the IF pin of each leg leaves its column in metal3. The inverters stand in a column at the left of the array.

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

A poly bar joins the tops of the fingers of each device, because at l=0.15 the generator contacts the fingers alternately at the top and the bottom. On the integration switches and the gate array, the metal1 of a strip covers only the 60% of its length next to its own bus, so that the metal1 of the two terminals overlaps over 20% of the strip instead of the whole of it. Together with the shorter metal1 on the dump strips, this cut the wiring capacitance of outp from 20.3 fF to 15.3 fF and that of a leg to its IF pin from 14.6 fF to 10.0 fF (``signoff run signoff/switch_bank.toml --only pex``). The current of the rest of the strip flows in local interconnect, which adds about 4 ohm to each integration switch by a hand estimate, since the extraction gives no resistance. The dump strips keep metal1 over their middle half, the same on both sides.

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
     - 6.0 to the four legs, 3.1 to vss, 2.2 to each other, 2.1 to dump, 2.0 to the phases
   * - csip, csin
     - 36.6 each
     - 11.6 to 12.0 to vcmo, 10.0 to its IF pin, 2.0 to a neighbouring leg
   * - csqp, csqn
     - 37.1, 37.2
     - as csip
   * - ifip, ifin, ifqp, ifqn
     - 15.6 to 15.8
     - 10.0 to its leg
   * - phi_ip, phi_qn, phi_in, phi_qp
     - 8.4, 10.3, 8.8, 10.1
     -
   * - dump
     - 6.2
     -
   * - All wiring (figure switch_bank.wiring_fF)
     - 336.5
     -

The block measures 28.8 by 54.7 um, 1575 um² (figure switch_bank.area_um2).

Results
-------

The row main_function_drawn runs the main testbench (1.010 GHz tone at -30 dBm, code 32) on the whole macro with the switch bank extracted and every other block schematic. Figures from ``signoff run signoff/switch_bank.toml``, and for the schematic from ``signoff sim signoff/switch_bank.toml main --schematic`` at each corner, with the other blocks as they stand in revision da1250b:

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
     - 30.8
     - 37.5
     - 31.6
   * - Image rejection, schematic, dB
     -
     - 31.4
     - 37.2
     - 32.2
   * - Gain, extracted, dB
     -
     - 22.1
     - 15.4
     - 19.9
   * - Gain, schematic, dB
     -
     - 22.4
     - 15.6
     - 20.3
   * - Supply power, extracted, mW
     -
     - 20.9
     - 17.5
     - 23.2

The extracted wiring costs 0.2 to 0.4 dB of gain and up to 0.7 dB of image rejection, through the larger output node. The low gain at ss_cold and ff_hot is the transconductor's and shows on the schematic too.

At the crossings of the supply and temperature ranges, from ``signoff sim signoff/switch_bank.toml main`` with ``--at`` on the extracted layout and the same revision of the other blocks:

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 18

   * - Crossing (bench main, extracted)
     - Image rejection (dB)
     - Gain (dB)
     - Power (mW)
   * - ff, 1.7 V, 85 C (ff_hot, ``--at vdd=1.7``)
     - 30.4
     - 19.5
     - 19.4
   * - ss, 1.7 V, 85 C (ss_cold, ``--at temp=85``)
     - 28.7
     - 21.3
     - 19.2

The testbench output_node (every switch open, code 32) measures the output node Cp of the whole macro and the leg capacitance Cs:

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16

   * - Figure (bench output_node, tt)
     - Cp (fF)
     - Cs (pF)
     - Cp/Cs
   * - Switch bank extracted
     - 177.4
     - 2.060
     - 0.086
   * - Switch bank schematic
     - 158.9
     - 2.036
     - 0.078

The extracted wiring of the block adds 18.5 fF to each output, and the schematic figure carries no wiring estimate for the block. At ff_hot the bench gives Cp/Cs = 0.114 extracted and 0.107 on the schematic, so the ratio is over 0.1 there before the layout is counted. At ss_cold the transconductor loses its output common mode (outp at 0.09 V) and the floating legs settle near 0.85 V in the dead band of the array's gates, so the figures of that corner (Cp/Cs 0.27 extracted, 0.19 schematic) do not describe the output node.

Sign-off
--------

``signoff/switch_bank.toml`` is a configuration of kind analog. Its library holds the switch bank alone, with its schematic and layout, and the other blocks reach every simulation as schematics through ``spice.include``, so the main testbench, which includes ``spice/charge_sampler.spice``, runs on the extracted switch bank and the schematic of everything else. Beside zero DRC errors in Magic and the kit's KLayout deck and an LVS match, the run extracts the capacitance and holds image rejection at every corner. The configuration also carries the testbench output_node, which has no row of its own there. CI must build the layout (``make layout-switch_bank``) before the run.

The planted fault ``tests/faults/switch_bank_dump_strap.patch`` draws the substrate strap of the row in one piece across the axis, through the bottom gate contact of the dump switch, and LVS must refuse it (failure note "Switch bank dump gate shorted to the substrate strap").

``tools/plot_layout.py`` draws ``doc/plots/switch_bank_layout.png`` from the GDS with the klayout module of ``$PYTHON_EXE``.
