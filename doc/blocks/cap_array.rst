Capacitor array
===============

Each sampling leg is one ``cap_array``: a fixed part and six binary groups of one unit cell, cap_mim_m3_1 with w = l = 4.43 um (42.0 fF by the kit's density of 2 fF/um2 on the drawn side plus 0.15 um). The macro holds four instances, one per leg, all driven by the trim code. A larger code adds capacitance and lowers the gain. The netlist ``spice/cap_array.spice`` is written by ``tools/gen_cap_array.py``, and a unit test checks that the committed file equals the generator's output.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 40

   * - Part
     - Units
     - Capacitance
     - Top-plate gate (nfet_01v8 and pfet_01v8, each)
   * - Fixed
     - 5
     - 0.21 pF
     - none
   * - Bit 5
     - 32
     - 1.34 pF
     - w = 48 um, 12 fingers
   * - Bit 4
     - 16
     - 0.67 pF
     - w = 24 um, 6 fingers
   * - Bit 3
     - 8
     - 0.34 pF
     - w = 12 um, 3 fingers
   * - Bit 2
     - 4
     - 0.17 pF
     - w = 6 um, 2 fingers
   * - Bit 1
     - 2
     - 84 fF
     - w = 3 um
   * - Bit 0
     - 1
     - 42 fF
     - w = 1.5 um

Code 32 gives 37 units (1.55 pF of MIM). With the gates, the wiring estimates and the junctions of the switch bank, one leg at code 32 measures about 1.8 pF at 100 MHz.

Each group hangs from the leg through a transmission gate at its top plate, with its bottom plate grounded. An unused group floats between the leg voltages, so no junction is ever forward-biased, and a group that is switched in shares its old charge only until the next reset of the leg. The gate width follows the group, 1.5 um per unit, so that every group has the same time constant through its gate. Each bit has its own local inverter for the PMOS gate.

Sizing for the trim range
-------------------------

The gain does not follow 1/Cs. Charge sharing on the output node Cp costs more at small Cs, and an incomplete reset of the leg adds a fraction of the previous read to the next frame, which lifts the gain of the large codes. Both compress the range about code 32. In the first cut (24 fixed units of 32.2 fF) code 63 read -2.3 dB and code 0 +3.8 dB about code 32 at tt (bench trim, schematic), while the capacitor ratio gives -3.8 and +7.3 dB.

A scratch study at tt with an ideal transconductor (22 mS per side, 6.2 kohm and 110 fF per output) and the real switch bank and phase generator separated the two effects. With plain capacitors in place of the array, doubling the leg from 2 to 4 pF lowered the gain by 3.96 dB with the reset gates of the first cut, 5.51 dB with an ideal reset switch and 5.21 dB with a single nfet_01v8_lvt w=64 as the reset switch, against 6.02 dB for 1/Cs. Wider top-plate gates gained nothing, because the group's charge has the whole frame to settle before the read. The switch bank therefore resets each leg through an lvt NMOS, and the array takes a small fixed part with a larger unit, since no binary array whose fixed part keeps the 0-to-1 step under 0.5 dB can reach -3.5 dB with the compressed large codes otherwise. In the same study this array read +5.9 and -3.7 dB about code 32, with steps of 0.06 dB from code 0 to 1 and 0.15 dB from 31 to 32.

The array's figures in the macro at every corner are those of bench trim, listed in the datasheet.
Code 1 reads 0.09 dB above code 0 at tt and 0.15 dB at ff_hot (bench trim), because at the smallest legs the charge sharing on the output node outweighs the last unit. The gain falls monotonically from code 1 upwards, and no search comes near code 0.
