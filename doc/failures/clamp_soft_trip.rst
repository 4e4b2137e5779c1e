.. ----------------------------------------------------------------------------
.. clamp_soft_trip.rst  clamp detector too soft with a diode load alone
.. ----------------------------------------------------------------------------

Clamp detector too soft with a diode load alone
===============================================

With X loaded by the diode alone, every output of the clamp is a copy of the detector's
current, which rises by one e-fold per 45 to 50 mV of ea over most of its range (two 41.7 kOhm
strips in the reference source, ff_hot, 1.98 V). The shunt drew 5.4 uA with ea 0.4 V under VIN
and reached half its full current only 0.13 V under VIN, at the amplifier's ceiling. No
degeneration puts the half-way point between ss_hot's no-load ea (0.41 V under VIN) and the
ceiling, because the sink times the resistor moves the start and the middle of the transfer
together.

RX (4.5 MOhm, 40 strips of res_high_po_0p35) now loads X beside the diode. It takes the
detector's first 0.1 uA before MX conducts, so the copies stay off until X has fallen by a
PMOS threshold, and the shunt rises by about one e-fold per 25 mV of ea. One strip in the
reference source then puts the trip near 0.2 V under VIN at ff_hot.
