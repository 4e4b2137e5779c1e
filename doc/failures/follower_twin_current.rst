.. ----------------------------------------------------------------------------
.. follower_twin_current.rst  comparison follower out of step with M13
.. ----------------------------------------------------------------------------

Comparison follower out of step with the buffer
===============================================

When the LTE buffer's M13 was narrowed to W 250 and its mirrors shortened, the comparison
cell ``source_follower`` kept a W 400 follower and a 25:2 load mirror. The ``zout``
testbench at tt then printed 23.56 uA for the LTE buffer against 25.96 uA for the follower,
so the two were no longer compared at equal current with equal followers, and the ratio read
0.211.

The follower is now M13's twin again (W 250, L 0.35, 50 fingers) with a 23:2 load mirror. The
same run gives 23.56 against 24.05 uA and a ratio of 0.240 at 1 MHz
(``signoff sim signoff/citron_rail.toml zout --corner tt``), which meets the limit of 0.25
with less room than the earlier figure suggested.

The ratio of 0.240 came from a resistor standing in for the amplifier. With the real
amplifier on both cells and the load mirror trimmed to equal current, it is 0.249
(*Amplifier stand-in in the buffer testbenches*).
