.. ----------------------------------------------------------------------------
.. line_transient_floating_en.rst  line transient run with en left open
.. ----------------------------------------------------------------------------

Line transient run with en left open
====================================

The first ``make application`` on the circuit with the enable block gave line-transient rises
of 214 to 447 mV and falls of up to 2.4 V at every corner, against 11 mV at most before.

Cause
-----

The line transient testbench drives its own supply in place of ``benches/supply.spice``, and
when ``en`` was added to the top level's ports its instance line gained the port but nothing
drove the net. ngspice left it floating without an error, and the regulator ran disabled.

Fix
---

The testbench ties ``en`` to VIN through 1 kOhm, as the shared supply file does, and
``tests/test_bench_enable.py`` fails when a testbench of the regulator leaves ``en`` undriven.
The rerun gives at most 11.1 mV (ff_hot, 50 mA).
