.. ----------------------------------------------------------------------------
.. gate_window.rst  pass gate window at ss_cold and ff_hot
.. ----------------------------------------------------------------------------

Pass gate window
================

1. Low end at ss_cold
---------------------

At ss_cold, VIN 1.62 V and 50 mA the pass gate must come down to the voltage at which the
36 mm pass device (L 0.18) carries the load with a drop of 0.42 V. The gate is the amplifier
output plus M13's source-gate voltage, so the amplifier's floor, M13's width and the pass
device's width share the window. The ``dc`` bench at this point gives the figures below
(``signoff sim signoff/citron_rail.toml dc --corner ss_cold --at vdd=1.62 --samples 0``,
schematic).

.. list-table::
   :header-rows: 1

   * - Node
     - Value at 50 mA
   * - Pass gate (``gate_v``)
     - 0.564 V
   * - Amplifier output (``ea_v``)
     - 0.113 V
   * - Amplifier tail source-drain voltage (``tail_vsd_v``)
     - 0.343 V
   * - Lowest output over 0 to 50 mA (``vout_min_v``)
     - 1.1695 V
   * - Load regulation, 0 to 50 mA (``load_reg_mv``)
     - 34.2 mV

The mean circuit holds its output 5.5 mV above the 1.164 V limit, with M13's source-gate
voltage at 0.45 V and the amplifier within 13 mV of its 0.1 V floor. The load regulation of
34 mV is the amplifier running out of gain as its output device leaves saturation. The window
therefore holds for the mean circuit and no more.

The 30 mismatch samples of the same point in the whole sign-off run spread the lowest output
from 1.0865 to 1.189 V. The lowest (sample 7) has its amplifier output at 56 mV, and the
row ``vout_low`` reads 1.1075 V (mean less 3 sigma) there and is listed as unmet. The ``load_step`` testbench at ss_cold settles at 1.170 V at 50 mA, with a
slow mode near 90 us because the amplifier has little gain left.

The widths were set from the runs below, each from the ``dc`` bench at this point.

.. list-table::
   :header-rows: 1

   * - Pass device
     - Lowest output (V)
     - Cost
   * - 31 mm, L 0.18
     - 1.1635
     - none
   * - 36 mm, L 0.18 (kept)
     - 1.1697
     - LTE local loop margin
   * - 43 mm, L 0.18
     - 1.1757
     - outer phase margin 47.5 deg at tt, 50 mA

2. High end at ff_hot
---------------------

At ff_hot and no load the pass device must pass no more than the divider's current, near
11 uA with the output high. The ``dc`` bench at ff_hot, 1.98 V, run with its first point
printed, leaves the amplifier output at 1.958 V, the gate at only 1.837 V and the output at
no load at 1.49 V. M13 (lvt, W 250, L 0.35), sized for the ss_cold end, conducts its bias
current at a source-gate voltage near -0.12 V there, so the gate stays below ea even with ea
near VIN.

Single 600 um segments at a drop of 0.78 V (ff_hot) and 0.42 V (ss_cold, 50 mA shared over the
segments) give the figures below, scaled to the whole device. They come from a scratch deck on
the kit's models and are not a bench of the project.

.. list-table::
   :header-rows: 1

   * - L (um)
     - Off current at ff_hot, gate 1.82 V, 36 mm (uA)
     - Off current at ff_hot, gate 1.86 V, 36 mm (uA)
     - Gate at ss_cold, 50 mA, 36 mm (V)
     - Gate at ss_cold, 50 mA, 45 mm (V)
   * - 0.18
     - 27.4
     - 12.3
     - 0.579
     - 0.592
   * - 0.20
     - 3.7
     - 1.5
     - 0.538
     - 0.551
   * - 0.22
     - 1.0
     - 0.39
     - 0.518
     - 0.531

A longer pass device holds the ff_hot end but costs 40 mV or more of the ss_cold end, where the
gate already sits within 15 mV of its floor, and a wider one adds gate capacitance that the
two loops cannot afford. M13 gives 0.45 V of source-gate voltage at ss_cold and -0.12 V at
ff_hot, so the follower alone cannot cover both ends either. The ways still open are a gate
pull-up that acts only when the amplifier reaches its ceiling, and a pass length near 0.2 um
with a lower amplifier floor. Each is left for the work on corners, and the rows stay listed.
