.. ----------------------------------------------------------------------------
.. extracted_run_time.rst  sign-off run too long on extracted blocks
.. ----------------------------------------------------------------------------

Sign-off run too long on extracted blocks
=========================================

The first whole run with the three blocks extracted had reached only 222 of the 300 ``dc``
runs after 40 minutes, against the 30 minutes that CI may take, and was stopped. The
extraction gives one device a finger (160 devices in the LTE buffer against 87 in its
schematic) and about 400 capacitors, and every point of a DC sweep of the regulator needs
gmin stepping. One ``dc`` run took about 75 s under the sign-off's own ngspice settings
against 23 s on the schematic, and a ``zout`` run about 12 minutes.

Three testbench changes brought the run back. The ``dc`` testbench sweeps the load in 5 mA
steps in place of 1 mA, since the output falls monotonically with load and the rows read only
the band's least and greatest output. The gate ceiling, which no row reads, moved out of
``dc`` into its own ``ceiling`` testbench, which halves the circuit that each ``dc`` sample
solves. ``zout`` finds the set current of both halves in one coarse sweep of 2 mV steps and
one fine sweep of 20 uV steps, where it had swept each half twice at 1 mV and 2 uV. Its ratio
moved from 0.254345 to 0.254336 on the same circuit, and one run takes under 2 minutes.

The whole of ``.ci/run`` on a fresh clone then took 21 min 8 s, with 1095 s in the
regulator's ``spec`` check.
