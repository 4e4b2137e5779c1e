.. ----------------------------------------------------------------------------
.. limit_mismatch_spread.rst  short current spread by mismatch
.. ----------------------------------------------------------------------------

Short current spread by mismatch
================================

With one W 10 sense finger, 300 Ohm of sense resistor and a W 4, L 4 pair, ten mismatch
samples at tt and 1.98 V gave a short current of 97 to 186 mA (sigma 28.4 mA against
135 mA nominal) and a trip ratio of 1.57 to 3.32. The 12 mV set point is small against the
threshold spread of one short finger and of a 16 um2 pair.

The sense device is now four fingers (W 40, 1/765 of the pass device) over 75 Ohm, and the
pair 64 um2 a side. Ten samples at the same point give 112 to 171 mA (sigma 17.0 mA against
137 mA) and a trip ratio of 1.60 to 2.74 (mean 2.12, sigma 0.33). A pair of 128 um2 a side
halved the spread of the short current (sigma 14.1 mA) but put d1's pole near the limiter's
crossover and took its phase margin in a short to 46 deg at ss_hot and 1.98 V. The short rows
draw no samples, and at 3 sigma the trip ratio would fall under 1.3.
