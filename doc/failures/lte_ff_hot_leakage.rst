.. ----------------------------------------------------------------------------
.. lte_ff_hot_leakage.rst  no-load set point unreachable at ff_hot
.. ----------------------------------------------------------------------------

No-load set point unreachable at ff_hot
=======================================

At ff_hot the ``lte_loop`` testbench found no ea that gives the set pass current at 0 and
0.1 mA (``signoff sim signoff/citron_rail.toml lte_loop --corner ff_hot --at iload=0``), and
stopped with a failed search. With ea 10 mV under VIN the gate reaches only 1.847 V and the
36 mm pass device passes 14 uA at a drop of 0.78 V, against the divider's 8 uA. M13 (lvt)
conducts its bias current at a source-gate voltage near -0.12 V there, so the gate sits
below ea.

The testbench now probes the loop at that point, which is where the regulator's amplifier
ends up, and prints the pass current with a note, so the local loop margin is still measured
there (70.5 deg at no load with the present buffer). The set point itself is a circuit miss,
analysed in Pass gate window, section 2. Its rows stay listed.
