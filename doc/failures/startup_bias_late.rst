.. ----------------------------------------------------------------------------
.. startup_bias_late.rst  output at VIN while the bias current is late
.. ----------------------------------------------------------------------------

Output at VIN while the bias current is late
============================================

The ``startup_app`` testbench brings the reference and the bias current 50 us after VIN has
reached its final value. At tt with a 1.2 kOhm load the output rose with VIN to 1.80 V and
stayed there until the bias current arrived, then fell and settled 46 us later
(``signoff sim signoff/citron_rail.toml startup_app --corner tt --at source_delay=60e-6 --at
startup_load=1200 --samples 0``, core extracted). With the reference late and the bias current
on time the output stayed under 35 mV, and with the bias current late and the reference on
time it rose to 1.80 V again, so the bias current alone is the cause.

With no current into ``ibias`` the bias mirrors give nothing to the amplifier, the LTE buffer
or the ceiling clamp's pull-up. Nothing then holds the pass gate up, and the 30.6 mm pass
device is fully on.

Fix
---

The regulator does not detect a missing bias current itself. ``en`` holds the pass gate and
``ea`` at VIN while it is low, so an integrator keeps ``en`` low until the bias current is
present, and the datasheet says so. With ``en`` rising 5 us after the late sources the output
stays under 8 mV until then and settles 61.6 us after them into 24 Ohm at tt (``signoff sim
signoff/citron_rail.toml startup_app --corner tt --at source_delay=60e-6 --at en_follows=1``).
``make application`` runs both cases at every corner.
