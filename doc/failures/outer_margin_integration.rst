.. ----------------------------------------------------------------------------
.. outer_margin_integration.rst  outer margin lost when the blocks met
.. ----------------------------------------------------------------------------

Outer loop margin lost at 50 mA when the blocks were joined
===========================================================

The amplifier with the larger pair and fold mirror (NMOS output ratio 2, damper 240 kOhm with
2 pF) and the buffer and pass device for the gate window (45 mm at L 0.22, M13's n-well on ea)
each kept the outer loop above 45 deg on their own. Joined, the ``loop`` testbench at 50 mA and
ESR 0 gave 43.3 deg at tt, 42.0 deg at ss_hot and 42.3 deg at ff_cold (``signoff sim
signoff/citron_rail.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=0.05,0
--at esr=0``, schematic).

Cause
-----

The amplifier's ratio of 2 raised its transconductance into ea by a fifth, which moved the
crossover at 50 mA up to 1.2 to 1.7 MHz, while the 45 mm gate at L 0.22 carries about 1.5
times the first cut's gate capacitance, so the gate pole came down towards it. Each change had
been priced against the other block's first cut.

Fix
---

The output ratio went back to 5/3 and the damper capacitor to 2.5 pF. The table below gives the
trial copies, each run on the same two commands (``loop`` at tt, ss_hot and ff_cold, 50 mA,
ESR 0, and ``load_step`` at ff_hot and ss_hot, ESR 0).

.. list-table::
   :header-rows: 1

   * - Change from the joined circuit
     - Least outer margin
     - Undershoot at ff_hot
   * - none
     - 42.0 deg
     - 34.8 mV
   * - damper 160 kOhm
     - 44.5 deg
     - 36.7 mV
   * - damper capacitor 4 pF
     - 44.8 deg
     - 38.0 mV
   * - output ratio 5/3
     - 45.9 deg
     - 36.9 mV
   * - output ratio 5/3, damper capacitor 3 pF
     - 48.6 deg
     - 39.1 mV
   * - output ratio 5/3, damper capacitor 4 pF
     - 49.7 deg
     - 40.7 mV
   * - output ratio 5/3, damper capacitor 2.5 pF (taken)
     - 47.6 deg
     - 38.2 mV

The taken state was run over every corner, at 1, 10 and 50 mA and both ESR values (``loop``)
and at both ESR values (``load_step``). Margin and undershoot trade directly through the
amplifier's transconductance into ea, so both stay thin, and the drawn core must not add
capacitance to ea or the gate beyond the estimates.
