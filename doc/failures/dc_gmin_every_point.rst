.. ----------------------------------------------------------------------------
.. dc_gmin_every_point.rst  dc load sweep needs gmin stepping at every point
.. ----------------------------------------------------------------------------

DC load sweep needs gmin stepping at every point
================================================

Every point of the ``dc`` testbench's load sweep needs gmin stepping, so one run takes about
6 s of ngspice time and 10 s under the sign-off at each corner and sample. Newton from the
previous point does not converge at any step size: at 0.5 mA steps all 101 points needed gmin
stepping and the run took 47 s. Raising ``itl2`` to 200 and 1000 kept gmin stepping at every
point and took 9.5 and 35 s, and lowering it to 5 and 10 took 81 and 5.7 s, because the
dynamic gmin steps take the same limit. ``gminfactor`` at 3 and 100 gave 5.6 and 6.7 s, and
``rshunt`` at 1e15 changed nothing. The output at each point agreed within 14 nV in every
case.

A sweep of the two ends alone (0 and 50 mA) takes 1.7 s, but it drops the load regulation
curve of the datasheet, and ``vout_min_v`` and ``vout_max_v`` would then rest on the output
falling monotonically with load in every sample. The sweep is left at 5 mA steps, and the
testbench sets ``noopiter``, so that each point goes straight to gmin stepping without the
Newton attempt that always fails. One run then takes 9.3 to 9.9 s under the sign-off in place
of 9.7 to 10.5 s at ff_cold, ff_hot and ss_cold (VIN 1.62 V, mean circuit), and every printed
figure is the same, three mismatch samples at ss_cold included.
