.. ----------------------------------------------------------------------------
.. clamp_shunt_short_pass.rst  clamp shunt too weak for the L 0.15 pass device
.. ----------------------------------------------------------------------------

Clamp shunt too weak for the L 0.15 pass device
===============================================

With the pass device at L 0.15 and 30.6 mm, the ceiling clamp's shunt (MS at W 400) could not
hold the output at ff_hot, 1.98 V with no load: ea reached the amplifier's ceiling, 0.12 V
under VIN, and the output rose to 1.239 V with mean devices, over vout_high (``signoff sim
signoff/citron_rail.toml dc --corner ff_hot --samples 0``). With MS at W 1000 the output was
1.2275 V, and 1.2393 V at mean plus 3 sigma of 30 samples.

Cause
-----

The shorter channel leaks 0.98 mA at ff_hot, 1.98 V with ea at the ceiling, against 45 uA for
the L 0.18 device the shunt was sized for. The shunt follows ea only as the detector's current
rises, so a larger leakage pushes ea nearer the ceiling, where the amplifier's gain falls and
the output error grows.

Fix
---

MS is W 2000 (ratio 2000 to its diode), which sinks 1.56 mA at ff_hot, 1.98 V, no load, with ea
0.17 V under VIN. The divider also went from 61:60 to 121:120 units, which moves the output
band 4 mV lower, so that both ends keep about 5 mV: vout_high 1.2307 V at ff_hot, 1.98 V and
vout_low 1.1698 V at ss_cold, 1.62 V, each at 3 sigma of 30 samples.
