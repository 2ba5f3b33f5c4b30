Trim range short below code 32
==============================

What failed
-----------

Code 63 read -2.3 dB about code 32 at tt and -1.7 dB at ss_cold and ff_hot (bench trim, schematic), against the -3.5 dB that the plan sizes the array for. Code 0 read +3.8 dB at tt.

Cause
-----

The gain of the large codes was lifted by the reset. The reset gate of each leg (nfet_01v8 w=32 with pfet_01v8 w=64) left up to 10% of the read value on a 3 to 4 pF leg after the 500 ps reset, and that residue adds to the next frame's charge. With plain capacitors in a scratch testbench, doubling the leg from 2 to 4 pF lowered the gain by 3.96 dB with these gates and by 5.51 dB with an ideal reset. The array's top-plate gates were not the cause: three times wider gates left the range where it was.

Fix
---

Each leg is reset through one nfet_01v8_lvt w=64 (5.21 dB for the same doubling), and the array went from 24 fixed units of 32.2 fF to 5 fixed units of 42.0 fF, with top-plate gates of 1.5 um per unit. In the scratch testbench the range became +5.9 and -3.7 dB about code 32. The figures in the macro are those of bench trim.
