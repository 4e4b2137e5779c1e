.. ----------------------------------------------------------------------------
.. model_row_esr.rst  model testbench lost the row's ESR
.. ----------------------------------------------------------------------------

Model testbench lost the row's ESR
==================================

The header that signoff hands a command testbench sets the row's ``esr`` and then includes
``benches/defaults.spice``, which sets ``esr = 0`` for the rows that give none. ngspice keeps
the last definition, so every transistor deck of the ``model`` testbench ran at ESR 0 whatever
the row asked, while the model itself took the row's value from ``SIGNOFF_ESR``. No figure was
wrong, because ``model_undershoot_error`` runs at ESR 0 alone. The plain decks are not affected,
since their own parameters follow the include.

The testbench now writes the header again with the row's ``esr`` restated at its end, and its
decks include that copy. At tt with ESR 10 mOhm the transistor undershoot of the model's step
deck is now 30.27 mV, the load-step testbench's own figure, where it read the ESR 0 figure of
30.60 mV before (``signoff sim signoff/citron_rail.toml model --corner tt --at esr=0.01``).
