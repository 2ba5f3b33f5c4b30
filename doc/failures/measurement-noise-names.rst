Noise contributions of the MOSFETs
==================================

What failed
-----------

The first noise estimate at tt put 17.3 of a noise factor of 25 into f_other, outside the termination and transconductor groups, although the testbench has no other noisy device.

Cause
-----

The grouping looked for device noise vectors named ``onoise_<device>`` with parts such as ``_thermal``. The kit's MOSFETs (BSIM4) name theirs ``onoise.m.xgm.xinp.msky130_fd_pr__nfet_01v8`` with parts such as ``.id`` and ``.1overf``, so every transistor was missed, and the difference from onoise_spectrum landed in f_other.

Fix
---

A device total is any ``onoise_`` or ``onoise.`` vector that does not extend another such vector at a ``_`` or ``.``. The group is read from the instance path between the dots. The groups now sum to onoise_spectrum within 1e-10 of it, and the script fails if the device contributions exceed the total.
