.. ----------------------------------------------------------------------------
.. load_step_slow_recovery.rst  coupling recovery after a load step
.. ----------------------------------------------------------------------------

Slow recovery of the LTE couplings
==================================

The first ``load_step`` runs read the 50 mA level at 38 and 39.9 us and failed their own
settling check, with the output drifting 5 uV/us. A 200 us run at tt showed N2 rising from
0.14 to 0.20 V with a time constant near 55 us while the amplifier output drifted down to
match.

The couplings hold charge from the gate's 0.5 V move. Their corner is Rc Cc, near 3 us, but
the buffer's own loop feeds N2 back onto the coupled gates with gain K, so the recovery is
slowed to about Rc Cc (1 + K). The output moves by only a few tenths of a millivolt.

The circuit was kept, because a faster corner would erode the coupling at 1 MHz. The load
step was moved to release the load at 300 us. That settled tt, but at ss_cold the output
still fell 5.6 uV/us at 290 us, because the amplifier sits near its floor there and the slow
mode has a time constant near 90 us. The load is now released at 700 us and the 50 mA level
is read from 680 to 699.9 us, where ss_cold drifts 0.10 uV/us and tt 0.00 uV/us
(``signoff sim signoff/citron_rail.toml load_step --corner ss_cold --at esr=0``).
