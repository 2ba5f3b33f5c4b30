Transconductor biased wrongly with its outputs held at vcmo
===========================================================

What failed
-----------

In the first scratch run of the redesigned block in bench transconductor_ac at tt, the tail control device carried 2.6 mA instead of 1.9 mA, the output branch 1.42 mA instead of 1.68 mA, and iip3_core_dbm read -1.9 dBm against -1.1 dBm with the common-mode loop working.

Cause
-----

The bench held the outputs at vcmo through 0 V sources. The sense node then equals the reference exactly, the common-mode loop has no error to act on, and the integrating controller settles wherever the amplifier's offset leaves it. The tail current, and with it every figure of the held copy, then depends on that offset.

Fix
---

The held copy's outputs go through the 0 V sources to 1 uF instead of to vcmo, so the loop still sets their DC level while the outputs stay at AC ground. The amplifier's mirror is also narrow enough that with no error ctl sits close to its working value, which keeps the bias sensible in benches that still tie the outputs to vcmo. The noise bench does so, and a scratch copy of it with the 1 uF hold gave the same noise figure within 0.02 dB at tt and ff_hot.
