.. ----------------------------------------------------------------------------
.. lte_zout_low_resistor.rst  zout ratio at the low resistor corner
.. ----------------------------------------------------------------------------

Zout ratio at the low resistor corner
=====================================

The crossings run gave a zout ratio of 0.312 at ``ff_hot_low_vin``, 0.265 at
``ss_cold_low_rc`` and 0.329 at ``ss_hot_low_rc`` against 0.25, and 0.249 at
``ff_hot_high_rc`` (``signoff sim benches/crossings.toml zout --corner NAME --samples 0``,
schematic). The sign-off corner ff_hot, with low resistors at 1.98 V, gives 0.322
(``signoff sim signoff/citron_rail.toml zout --corner ff_hot``, schematic), so the supply is
not the cause.

The buffer's attenuation 1 + K scales with R3, and the low corner of res_high_po lowers R3
and with it K. The row is set at the typical corner alone, where the ratio is 0.249 (``signoff sim
signoff/citron_rail.toml zout --corner tt``, schematic), so no sign-off row fails. No fix has been made. A ratio under 0.25 at every resistor corner needs
K with margin at typical, the ratio of 0.2 that the buffer's budget already asks for.
