.. ----------------------------------------------------------------------------
.. false_state_three_sigma.rst  false state judged at mean less 3 sigma
.. ----------------------------------------------------------------------------

False state judged at mean less 3 sigma
=======================================

1. Failure
----------

With M13 off, the gate node is held between M12 (up) and M15 (down), and where M15's current
reaches M12's below VIN the output stays at VIN. The row ``false_state_margin`` judged the
least M12 less M15 over 30 samples, which was 1.03 uA. Judged as mean less 3 sigma over the
same samples, like the accuracy rows, it misses at the cold corners. The table below gives
the figure at every corner and supply (``signoff sim signoff/citron_rail.toml false_state
--at vdd=1.62,1.98 -j 2``, three blocks extracted, commit 8d8d4d6).

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.62 V (uA)
     - 1.98 V (uA)
   * - tt
     - 1.43
     - 0.93
   * - ss_cold
     - -0.13
     - -0.72
   * - ss_hot
     - 2.46
     - 2.02
   * - ff_cold
     - -0.33
     - -0.91
   * - ff_hot
     - 2.37
     - 1.93

At ff_cold, 1.98 V the mean is 4.90 uA with a sigma of 1.94 uA. The spread comes from the
mirrors M11/M12 and M14/M15, and every earlier change of their sizes cost the zout ratio, the
quiescent current or the supply rejection (*Mismatch spread of M13's current*), so the
circuit is left as it is and the row is listed in ``signoff/pending``. A gate pull-up that
acts only at the amplifier's ceiling removes the state.

2. Testbenches
--------------

The ``false_state`` testbench sweeps the gate up to 0.1 V under VIN. M12 less M15 falls
steadily with the gate voltage and its least value is the last point, so the sweep is
50 mV steps up to 50 mV under that point and 5 mV steps over the rest. At ff_cold, 1.98 V it
gives 4.5758 uA with mean devices, as the 5 mV sweep over the whole range did, and 1.029 uA
least, 4.90 uA mean and 1.94 uA sigma over 30 samples. The 300 runs of the row take under
two minutes on two cores.

The project row ``false_state_recovery`` starts the whole regulator from the state (gate at
0 V, ea and VOUT at VIN, set by ``.ic`` on the top-level nets) with the 1.2 kOhm load of the
start-up testbench, because with no load the output falls only through the divider. It
prints the output's error from its operating point after 1.5 ms and the time into 5 mV of
it, and fails when the gate never reaches its operating level or the output never enters the
band. Every corner at both supplies recovers, with mean devices (``signoff sim
signoff/citron_rail.toml false_state_recovery --at vdd=1.62,1.98 -j 2``): the gate comes up in
4 to 9 us, the output is within 5 mV after 350 to 599 us, and the final error is at most
0.007 mV. A run takes about 7 s. Samples are not drawn in this row, since a sample that
holds the state fails the testbench outright.
