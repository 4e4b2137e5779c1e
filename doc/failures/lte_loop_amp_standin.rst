.. ----------------------------------------------------------------------------
.. lte_loop_amp_standin.rst  amplifier stand-in in the buffer testbenches
.. ----------------------------------------------------------------------------

Amplifier stand-in in the buffer testbenches
============================================

The ``lte_loop`` and ``zout`` testbenches first drove ea from an ideal source through a
resistor: 170 kOhm with a copy of the amplifier's damper in ``lte_loop``, and 500 kOhm with
no damper in ``zout``. The two stand-ins disagreed, and neither was the amplifier. With the
zout stand-in moved to 410 kOhm and the damper, the ratio read 0.253, and at 170 kOhm with
no damper it read 0.249, against 0.240 with the first stand-in.

Both testbenches now drive ea from a copy of ``error_amp`` whose feedback input is set by a
coarse and then a fine DC search for the pass current, with the reference on the other
input. The comparison follower in ``zout`` gets its own amplifier, and its load mirror was
trimmed to 44.5 um so that the two cells draw 23.56 and 23.70 uA.

With the real amplifier, the ``zout`` ratio at tt is 0.249 against 0.25
(``signoff sim signoff/citron_rail.toml zout --corner tt``). The buffer's own loop loses
margin at light load, because the amplifier's output resistance there lets ea follow the
gate through M13 near the local crossover. It gives 36.3 deg at ss_cold with no load and 43.4
to 44.8 deg at tt and ss_hot near 0.1 to 1 mA, against 47.95 deg at worst with the 170 kOhm
stand-in (``signoff sim signoff/citron_rail.toml lte_loop``). The row is listed as unmet.

The amplifier's damper at 100 kOhm in place of 200 kOhm was tried. It raised the ss_cold
figure to 38.3 deg but cut the outer loop at tt and 50 mA to 43.1 deg, so it was not kept.

M13 at W 200 was also tried. It gave 39.1 deg at ss_cold with no load, but the mean output
at ss_cold, 1.62 V and 50 mA fell to 1.163 V, below the 1.164 V limit, so it was not kept.
