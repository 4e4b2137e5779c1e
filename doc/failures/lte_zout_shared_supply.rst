.. ----------------------------------------------------------------------------
.. lte_zout_shared_supply.rst  zout testbench halves coupled through VIN
.. ----------------------------------------------------------------------------

Set current missed in the zout testbench
========================================

The first zout testbench fed both pass devices from one 0.1 Ohm supply resistor. The ea of
each half was found by its own sweep while the other half still sat at its starting ea, which
left that pass device carrying well over 100 mA. The VIN drop moved the set point, and the
bench's own check stopped the run with the pass current off by more than 2%
(``signoff sim signoff/citron_rail.toml zout --corner tt``).

Each half now has its own 0.1 Ohm from the source, and every ea is applied as soon as its
sweep has found it.
