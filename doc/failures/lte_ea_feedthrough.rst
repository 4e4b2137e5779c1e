.. ----------------------------------------------------------------------------
.. lte_ea_feedthrough.rst  M13 gate capacitance lifting ea with the output
.. ----------------------------------------------------------------------------

Gate pole held down by ea following the output
==============================================

The first cut (M12 W 36, M15 W 20 at L 0.5, Cc 1 pF, Rc 3 MOhm, R3 35 kOhm) gave an LTE
output impedance of 789 Ohm at 1 MHz and 1 mA, against 465 Ohm with ea driven from a low
impedance (``signoff sim signoff/citron_rail.toml zout --corner tt``). Behind the 500 kOhm and
100 fF of the amplifier output, ea followed the output by 0.62 through M13's gate
capacitance, so only about 40% of the output swing reached M13 as Vsg.

The loss cannot be removed in the buffer without shrinking M13, which the ss_cold gate
window forbids. The loop gain was raised around it instead: Cc went to 2 pF, M12 to W 66 and
M15 to W 36 at L 1, and R3 was set so that N2 sits near 0.3 V at 50 mA. The output impedance
is now 630 Ohm, the ratio to the follower 0.18, and the gate pole 7.6 to 8.5 MHz at typical,
which is still short of 10 MHz.
