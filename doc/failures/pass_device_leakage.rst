.. ----------------------------------------------------------------------------
.. pass_device_leakage.rst  pass device off current at ff_hot
.. ----------------------------------------------------------------------------

Pass device off current at ff_hot
=================================

The ``dc`` bench at ff_hot put the output at 1.97 V with no load. The 20 mm pfet_01v8 at
L 0.15 carried 45 uA with its gate at VIN (1.98 V, Vsd 0.71 V), against the 8 uA that the
divider draws, so no gate voltage could hold the output at 1.2 V.

A sweep of one 500 um segment over length at ff_hot gave the off currents below, scaled to
20 mm, with the gate voltage that the same width needs at 50 mA in ss_cold, 1.62 V.

.. list-table::
   :header-rows: 1

   * - L (um)
     - Off current at ff_hot (uA)
     - Gate at 50 mA, ss_cold (V)
   * - 0.15
     - 45
     - 0.587
   * - 0.18
     - 0.45
     - 0.542
   * - 0.25
     - 0.003
     - 0.458

The pass device moved to L 0.18, a hundred times less leakage, and to 36 mm to win back
the gate window at ss_cold (gate 0.564 V there in the ``dc`` bench). The wider gate costs
margin in the LTE buffer's own loop, which is listed as a miss.
