.. ----------------------------------------------------------------------------
.. iq_hot_no_load.rst  quiescent current at 85 C with no load
.. ----------------------------------------------------------------------------

Quiescent current at 85 C with no load
======================================

The ``iq`` testbench, run beyond the typical corner that its row names, gave 319.7 uA at tt and
85 C with no load, 94.3 uA at ss_hot and 1642.5 uA at ff_hot, against 80.0 uA at tt and 27 C
(``make application`` at commit b123968, core extracted). At 50 mA every case stays at 80.6 to
89.6 uA.

The ``clamp`` testbench at the same points shows the cause. At 85 C the pass device leaks
more than the divider draws with ``ea`` at its ceiling (50.8 uA against 7.2 uA at tt), so the
ceiling clamp acts, and its shunt carries 239.3 uA at tt, 16.1 uA at ss_hot and 1558.2 uA at
ff_hot from the output to ``vss``. The shunt's return runs through ``vss``, so the testbench
counts it as quiescent current.

This is the clamp working as designed, and the quiescent-current limit applies at tt and
27 C, where the clamp is off (0.1 uA). No cell is changed. The datasheet gives the quiescent
current over the corners and temperatures with the clamp's share beside it, so that an
integrator budgets the hot no-load current.
