.. ----------------------------------------------------------------------------
.. limit_sense_degeneration.rst  sense drop too large for the copy ratio
.. ----------------------------------------------------------------------------

Sense drop too large for the copy ratio
=======================================

The first sense resistor was 600 Ohm (two 1.2 kOhm strips in parallel) with the set point at
about 27 mV. In a short at tt the sense device then carried 45 uA against 239 mA in the pass
device, a copy ratio of 1/5300 where the widths give 1/3060, because the drop across the
resistor comes off the sense device's gate-source voltage, and in a short the pass device runs
near weak inversion. The same drop gave 1/3780 at the trip in regulation, so the short current
and the trip load moved apart with the overdrive.

The set point is now 12 mV, across a sense resistor of parallel 1.2 kOhm strips with RO a
string of the same unit. The trip load then lies 19 to 26 % under the short current at every
corner and supply.
