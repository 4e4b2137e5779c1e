.. ----------------------------------------------------------------------------
.. lte_loop_cold_high_rc.rst  LTE loop margin, cold with high passives
.. ----------------------------------------------------------------------------

LTE loop margin, cold with high passives
========================================

The crossings run gave the buffer's own loop 34.5 deg of margin at ``ss_cold_high_vin`` and
34.6 deg at ``ff_cold_high_rc``, both with no load (``signoff sim benches/crossings.toml
lte_loop --corner NAME --samples 0 --at iload=0``, schematic). The same testbench gives
36.3 deg at ss_cold and 46.7 deg at ff_cold (``signoff sim signoff/citron_rail.toml lte_loop
--corner ss_cold --at iload=0``, and the same at ff_cold), and 47.5 deg at
``ss_cold_low_rc``.

The high corner of the resistors and capacitors costs 11 to 12 deg at the cold end with
either device corner. The likely cause is the N2 pole, set by R3 with the capacitance on N2,
which the high corner of both lowers near the local crossover of about 7 MHz. No run has
isolated it yet, and no fix has been made. The miss at ff_cold
with high passives is new, because the sign-off corner ff_cold holds the passives low.
