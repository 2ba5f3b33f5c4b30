Trim range held back by the reset transmission gates
====================================================

What failed
-----------

The trim bench at tt (schematic, CI run of revision 530c578) read code 63 at -2.3 dB about code 32, where the trim needs -3.5 dB. In a scratch testbench at tt with an ideal transconductor (22 mS per side, 10 kohm, 1 fF on each output) and plain capacitors in place of the four cap_array instances, doubling the leg from 2 pF to 4 pF lowered the gain by only 4.09 dB, against 6.02 dB for an exact 1/Cs law and 5.51 dB with an ideal reset switch.

Cause
-----

The reset gate of each leg (nfet_01v8 w=32 with pfet_01v8 w=64, driven through a local resetb inverter) measures about 50 ohm near vcmo and 80 ohm at 0.85 V at tt, and up to 150 ohm at ss_cold. In the main testbench at code 32 (schematic, revision 6a2e6a5) it left 8.1% of the leg difference after the 500 ps reset, and more on a larger leg. The residue is added to the next frame, so the gain of the large codes is lifted and the range shrinks. A stronger drive of the same gates did not help: with the phase generator's reset driver doubled and a resetb inverter three times wider, the doubling gave -3.76 dB.

Fix
---

Each leg is reset by one nfet_01v8_lvt of w=64 alone, drawn as two devices of eight fingers, and the PMOS halves and the resetb inverter are gone. Because the leg stays within 0.25 V of vcmo (about 0.6 V), the NMOS has ample gate drive even at ss_cold and 1.7 V, and it measures 18 to 27 ohm at tt and 19 to 37 ohm at ss_cold. In the same testbench the doubling now lowers the gain by 5.22 dB on the schematic and 5.00 dB with the switch bank extracted. With the other blocks as in revision dd089ef, the trim bench at tt (switch bank extracted) gives +4.90 and -3.79 dB at codes 0 and 63 about code 32, against +4.69 and -3.39 dB with the transmission gate, so trim_range_down is met at tt. The other corners were not run.

With the blocks of revision 6a2e6a5 the same change had the opposite effect. The leg difference left after the reset at code 32 fell from 8.1% to 2.2% (scratch run of the main testbench, schematic), but the gain fell at every code and most at code 0 (29.15, 24.29 and 21.32 dB at codes 0, 32 and 63 with the transmission gate, 27.66, 23.40 and 20.69 dB with the lvt switch), and the trim bench gave +3.85 and -2.63 dB against +4.33 and -2.92 dB. The loss stayed with an ideal buffer on the reset line and with an ideal vcmo, and it did not appear with an ideal transconductor. Its cause was not found. It is gone with the phase generator, transconductor and capacitor array of revision dd089ef, so the comparison must be repeated after a change in those blocks.
