.. ----------------------------------------------------------------------------
.. model_margin_mirror_pole.rst  model margin high at 50 mA
.. ----------------------------------------------------------------------------

Model margin high at 50 mA
==========================

With the amplifier taken as gm into its ``ea`` node and the gate pole read where the buffer's
phase reaches -45 deg, the model put the margin at 50 mA at 52.8 deg at tt against 47.2 deg
by Tian injection on the extracted blocks, and 4 to 6 deg high at every corner (``signoff sim
signoff/citron_rail.toml model --corner tt``).

Cause
-----

The amplifier's transconductance, read from the ``blocks`` run as the ``ea`` gain over the
``ea`` impedance, is not flat. Its NMOS mirror adds a pole near 6.8 MHz, which lags 9 deg at
the 1.27 MHz crossover. The buffer's phase in the crossover band also fits a pole at 8.9 MHz
better than the 7.3 MHz of its -45 deg point, because the couplings lift its response above
their corner.

Fix
---

The model takes the mirror pole from the phase of the measured transconductance, and fits
the gate pole to the buffer's response from 0.1 to 10 MHz. Its margin at 50 mA now lies 2.3
to 3.5 deg under Tian's at every corner, and its undershoot moved by under 0.2 mV.
