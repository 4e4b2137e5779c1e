.. ----------------------------------------------------------------------------
.. soft_start_weak_reset.rst  soft start left half charged at ss_cold
.. ----------------------------------------------------------------------------

Soft start left half charged at ss_cold
=======================================

The first ``soft_start`` had a discharge switch MD of W 4, L 0.5. In the ``startup``
testbench at ss_cold, the run from the settled reference with VIN at 0 V began with the
filtered reference at 0.275 V in place of 0 V, against 6 mV at ff_hot (``signoff sim
signoff/citron_rail.toml startup --corner ss_cold``, schematic). The peak was still met
(1.1956 V), but the reset was only partial. With VIN at 0 V the switch's gate is the 0.6 V
reference itself, which at ss_cold leaves MD in weak inversion against XR1's 1.5 MOhm.

Single-device DC runs on the kit's models (the switch with XR1 from 0.6 V, gate at 0.6 V for
the on state and 0 V for the off state) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Switch
     - Filter at ss_cold, gate 0.6 V
     - Off current at ff_hot, 0.6 V
   * - nfet_01v8, W 4, L 0.5
     - 280 mV
     - 15 pA
   * - nfet_01v8, W 20, L 0.5
     - 9.0 mV
     - 79 pA
   * - nfet_01v8_lvt, W 4, L 0.5
     - 5.0 mV
     - 107 pA

MD was widened to W 20 (four fingers). The filter then starts at 9.8 mV at ss_cold and at
1.2 mV at ff_hot, and the 79 pA of off current moves the output by about 0.2 mV.
