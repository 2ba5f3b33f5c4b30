Trim groups stayed connected after a code change
================================================

What failed
-----------

In the first trim search at tt the gain hardly moved with the code. Code 16 read 24.5 dB against 23.9 dB at code 32, where the capacitor ratio alone gives 2.9 dB more, and the step from code 31 to code 32 read 0.54 dB against about 0.15 dB.

Cause
-----

Each group was switched at its bottom plate by an NMOS to vss, and an unused plate was held at vdd by a weak PMOS keeper (w=0.42 l=4, about 300 kohm). With 1 pF on it, the keeper needs several hundred nanoseconds to lift a released plate, far longer than the 20 ns settling time of a trim window. Until then the plate sat near ground, followed the top plate below ground and was clamped by the junction and subthreshold current of its own switch, so the group stayed partly connected.

Fix
---

Each group now hangs from the leg through a transmission gate at its top plate, with its bottom plate grounded. An unused group floats between the leg voltages, so no junction is ever forward-biased, and a group that is switched in shares its old charge only until the next reset of the leg. The gates add about 85 fF to each leg, which the output-node bench counts in Cs.
