.. ----------------------------------------------------------------------------
.. lte_ff_hot_leakage.rst  no-load set point unreachable at ff_hot
.. ----------------------------------------------------------------------------

No-load set point unreachable at ff_hot
=======================================

At ff_hot the lte_loop testbench fails at 0 and 0.1 mA because no ea gives the set pass
current (``signoff sim signoff/citron_rail.toml lte_loop --corner ff_hot --at iload=0``). With
ea driven to 2.2 V in a block run, the gate reaches 1.93 V and the 20 mm pass device still
carries about 106 uA at a Vsd of 0.78 V, well above the divider's 8 uA.

Two limits meet here. The pass device leaks more than the divider draws even with its gate
at VIN, and M13 (lvt) conducts its 7 uA at a Vsg near -0.12 V, so the gate sits about 0.12 V
below ea and reaches 1.66 V (2.8 mA) when ea is at VIN - 0.2 V. The buffer alone cannot
close the second gap without losing the ss_cold end of the window. Both runs are kept as
failing cases.
