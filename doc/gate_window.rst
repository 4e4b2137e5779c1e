.. ----------------------------------------------------------------------------
.. gate_window.rst  pass gate window at ss_cold and ff_hot
.. ----------------------------------------------------------------------------

Pass gate window
================

1. Design
---------

The pass gate must reach from full-on at ss_cold, 1.62 V and 50 mA to nearly off at ff_hot
with no load. The gate is the amplifier output ea plus M13's source-gate voltage, and each end
of the window is held as one inequality.

* Low end (ss_cold, 1.62 V, 50 mA): ea must stay at or above the amplifier's conductance floor
  of 0.16 V while the gate is low enough for the pass device to carry 50 mA.
* High end (ff_hot, 1.98 and 1.62 V, no load): the pass leakage at the gate ceiling must be at
  most a third of the divider current. The gate ceiling is ea at the amplifier's conductance
  ceiling (VIN - 0.12 V) plus M13's source-gate voltage at the current that M12 and M15 leave it
  there.

The present circuit has M13 (W 200, L 0.35) with its n-well on ea, the pass device at 45 mm and
L 0.22, the divider at about twice its first current (unit length 2.1 um, counts 61 over 60),
M15 at a ratio of 9.6 and R3 at 27.5 kOhm. The ``dc`` testbench prints both ends, with the
gate ceiling taken from a second buffer and pass device whose ea is held at VIN - 0.12 V and
whose output is held at 1.2 V.

2. Results
----------

The table below comes from the schematic, one run each with mean devices
(``signoff sim signoff/citron_rail.toml dc --corner CORNER --at vdd=VDD --samples 0``).

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - ea at 50 mA (V)
     - Low end
     - Gate ceiling (V)
     - Leakage over divider current
     - High end
     - Output, no load (V)
   * - ss_cold, 1.62 V
     - 0.126
     - missed by 34 mV
     - 1.583
     - under 0.001
     - met
     - 1.203
   * - ff_hot, 1.98 V
     - 1.228
     - met
     - 1.797
     - 0.147 (2.17 of 14.7 uA)
     - met
     - 1.229
   * - ff_hot, 1.62 V
     - 0.837
     - met
     - 1.447
     - 0.095 (1.40 of 14.7 uA)
     - met
     - 1.225

The first cut gave ea 0.113 V at the low end, and at ff_hot and 1.98 V a gate of 1.837 V
with a no-load output of 1.493 V. The high end now holds at both supplies for the mean
circuit. The mismatch runs (``--samples 30``) of these three points were not made on the
present circuit, so the 3 sigma extremes of I13 are not yet in the table. A run at tt and
1.98 V with 30 samples on an earlier step of this work gave a sigma of I13 near 2.5 uA
(27 %), set mostly by M12's and M15's own areas and by the bias currents, so sizing M11 and
M14 alone cannot bring it under 5 %.

3. Levers
---------

The levers below were priced on the ``dc`` points above, ``zout`` at tt and ``lte_loop`` at
ss_cold with no load. The figures come from copies of the testbench decks with the cell edited,
rerun with ngspice in the run folder, and each row adds to the one above.

.. list-table::
   :header-rows: 1

   * - Change
     - ea, ss_cold (V)
     - Leakage ratio, ff_hot 1.98 V
     - zout ratio
     - Local margin (deg)
   * - first cut
     - 0.113
     - 10.2
     - 0.249
     - 36.3
   * - M13's n-well on ea, pass 45 mm at L 0.22
     - 0.163
     - 0.474
     - 0.289
     - 48.1
   * - divider current doubled
     - 0.163
     - 0.290
     - 0.289
     - 48.1
   * - M15 ratio 9.6
     - 0.144
     - 0.185
     - 0.277
     - 47.4
   * - and pass 54 mm
     - 0.156
     - 0.222
     - 0.294
     - 47.2
   * - M15 ratio 9.6, M13 W 200, R3 27.5 kOhm (kept)
     - 0.126
     - 0.148
     - 0.243
     - 45.0
   * - M15 ratio 14, R3 30.5 kOhm
     - 0.172
     - 0.439
     - 0.276
     - 45.4

The body tie moves about 70 fF of source junction from M13's own terminals to between the
gate and ea, so ea follows the gate more and the zout ratio rises by about 0.03 (removing only
that junction in a trial run gave 0.270 against 0.290). Every lever that recovers the zout
ratio (R3, a narrower M13) costs ea at the low end, and every lever that lowers I13 at the
bottom costs the high end and the false-state margin. With the zout limit held, the low end
misses by 34 mV for the mean circuit. A gate pull-up that acts near the amplifier's ceiling
was not built.

4. False state
--------------

With M13 off, M15 could hold the gate low against M12 and leave the output near VIN. The
``false_state`` testbench holds ea at VIN, sweeps the gate from 0 to VIN - 0.1 V and prints the
least M12 less M15 current, with M13's own leakage added back because at ff_hot the lvt device
still conducts a few uA there. Mean devices give 5.7 uA (ss_cold), 6.6 uA (tt), 6.9 uA
(ss_hot), 5.9 uA (ff_cold) and 7.2 uA (ff_hot) at the corner's own supply
(``signoff sim signoff/citron_rail.toml false_state --corner CORNER --samples 0``). With M15 at
its first ratio of 12.8 the margin at ff_hot was 3.8 uA.

5. Whole regulator
------------------

The rows that the window sets were rerun on the kept circuit, schematic, mean devices
(``signoff sim signoff/citron_rail.toml load_step --corner CORNER --at esr=0`` and ``iq --corner
tt --at iload=0.05``). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - First cut
     - Now
   * - ``load_step`` ff_hot, settled error, undershoot (mV)
     - 293, 304
     - 29.3, 48.7
   * - ``load_step`` ss_hot, undershoot (mV)
     - 38.3
     - 34.6
   * - ``load_step`` tt, settled error, undershoot (mV)
     - 13.9, 33.7
     - 9.9, 31.0
   * - ``iq`` tt, 50 mA (uA)
     - 70.1
     - 75.3

The false-state row holds every one of 30 samples at ff_hot (least 4.86 uA) and ss_cold (least
2.06 uA) at 1.62 and 1.98 V
(``signoff sim signoff/citron_rail.toml false_state --corner CORNER --at vdd=1.62,1.98 --samples 30``).
The other corners were run with mean devices only.
