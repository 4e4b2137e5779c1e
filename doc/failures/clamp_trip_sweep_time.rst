.. ----------------------------------------------------------------------------
.. clamp_trip_sweep_time.rst  clamp trip sweep solving the whole regulator
.. ----------------------------------------------------------------------------

Clamp trip sweep solving the whole regulator
============================================

The ``clamp`` testbench holds a lone clamp beside the regulator and first found its trip with a
dc sweep of the lone clamp's ea. Every step solved the regulator again with gmin stepping, so
300 steps took 4 min 50 s at ff_hot and 1.98 V, and 600 steps with ``noopiter`` took 7 min 36 s.
The lone clamp's ea is now ramped in a transient (0.6 V in 300 us, 2 us steps), where the
regulator stays at its operating point. The run takes about 7 s and gives the same trip within
0.1 mV as 0.5 us steps (ff_cold, 1.98 V).

The currents at 0.1 to 50 mA still need one gmin solve for each load, about 2 min at tt. The
window row sets ``loads = 0`` and skips them, so its 30 samples stay near 7 s each.
