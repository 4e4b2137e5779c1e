.. ----------------------------------------------------------------------------
.. lte_local_loop_margin.rst  LTE buffer's own loop short of 45 deg
.. ----------------------------------------------------------------------------

LTE local loop margin below 45 deg
==================================

The LTE buffer's own loop runs from the pass gate through M13 into N2, across Cc1 and Cc2 to
the gates of M12 and M15, and back to the pass gate. The ``lte_loop`` testbench breaks it
between N2 and the coupling plates. With M13 at W 400, R3 at 32 kOhm, M12 at W 66 L 0.5 and
M15 at W 36 L 1, it gave 31.9, 34.0 and 38.2 deg at tt for 0, 1 and 50 mA, and 26.4 deg at
ss_cold with no load, against 45 deg at every load and corner
(``signoff sim signoff/citron_rail.toml lte_loop --corner tt --at iload=0``).

Cause
-----

At tt and no load the loop has 23 dB of midband gain and crosses 0 dB near 7 MHz with
-149 deg of phase. Three lags add up there:

* the gate pole near 1 MHz (gm13 of 0.16 mS on the pass gate), about 83 deg
* ea following the gate through M13's Cgs and Cgd, since ea sits behind about 90 kOhm of
  amplifier output. At 7 MHz only 0.53 of the gate swing reaches M13 as Vsg, 35 deg late.
* the N2 pole, set by R3 and the gate loads of M12 and M15 seen through Cc, about 30 deg

The gate pole also fixes the output impedance at 1 MHz, which rises as the loop gain there
falls. Any cure that simply lowers the crossover costs zout ratio, so the useful cures are a
narrower M13 and a faster N2 node at the same gain.

Attempts
--------

Figures are pm_deg of ``lte_loop``, the ``zout`` ratio at tt, and vout_min_v of ``dc`` at
ss_cold and 1.62 V. Entries left blank were not run. The rows before the last come from edited
copies of the testbench decks, rerun with ngspice in the run folder. The last row and the
table under Fix come from ``signoff sim`` runs. The zout ratio with R3 at 25.6 kOhm and the two
rows with M13 at W 300 and W 200 are earlier figures that were not rerun.

.. list-table::
   :header-rows: 1
   :widths: 40 8 8 8 10 10 10

   * - Change
     - tt 0
     - tt 1 mA
     - tt 50 mA
     - ss_cold 0
     - zout ratio
     - vout_min (V)
   * - none
     - 31.9
     - 34.0
     - 38.2
     - 26.4
     - 0.187
     - 1.1697
   * - R3 25.6 kOhm
     - 38.4
     -
     - 43.1
     -
     - 0.213
     -
   * - R3 25.6 kOhm, M13 W 300
     - 41.6
     -
     -
     -
     -
     -
   * - M13 W 200
     - 46.5
     -
     -
     -
     -
     - gate window lost
   * - Cf 0.5, 1, 2, 4 pF from the gate to N2
     - 28.3 to 42.3
     -
     - 29.4 to 33.5
     -
     -
     -
   * - 1 pF from ea to ground
     - 56.7
     -
     - 63.2
     -
     -
     -
   * - both mirrors at half width
     - 38.3
     -
     - 44.0
     -
     -
     -
   * - Cc1 and Cc2 at 4 pF
     - 30.1
     -
     - 36.5
     -
     -
     -
   * - M12 L 0.35, M15 L 0.5
     - 40.4
     -
     - 44.0
     -
     -
     -
   * - as above, R3 25.6 kOhm
     - 46.2
     -
     - 48.2
     - 39.5
     - 0.213
     - 1.1754
   * - as above, R3 22 kOhm, M13 W 300
     - 53.5
     -
     -
     - 45.7
     - 0.209
     - 1.1708
   * - as above, R3 20 kOhm
     -
     -
     -
     - 48.8
     - 0.229
     - 1.1721
   * - mirrors as above, R3 22 kOhm, M13 W 250
     - 55.9
     - 55.6
     - 57.4
     - 47.7
     - 0.197
     - 1.1659
   * - as above, M15 W 21.6
     -
     -
     -
     - 51.5
     - 0.257
     - 1.1769
   * - as above, M15 W 19.2 (taken)
     - 57.5
     - 56.6
     - 58.0
     - 48.7
     - 0.209
     - 1.1698

A capacitor from the gate to N2 makes things worse. It loads N2 as much as it feeds it, so
its zero at gm13/Cf always lies above the pole it adds at N2, and the pair acts as a lag.
A lag-lead split of R3 was not built for the same reason, since it lowers the gain at 1 MHz
that zout needs. The capacitor on ea removes the lag from ea following the gate, but the same
node carries the outer loop, whose margin at tt and 50 mA fell from 57.2 to 27.5 deg.

Fix
---

The buffer now has M13 at W 250 with R3 at 22 kOhm (``l`` 96), M11 and M12 at L 0.35
(W 4.2 and 46.2), and M14 and M15 at L 0.5 (W 1.5 and 19.2). The shorter mirrors cut the
gate load on N2, and the lower R3 moves the N2 pole up. M15's ratio of 12.8 takes about
1 uA from M13, which keeps Vsg at the ss_cold gate window with the narrower device.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Run
     - Before
     - After
   * - ``lte_loop`` tt, worst of five loads (deg)
     - 31.9
     - 56.3
   * - ``lte_loop`` ss_cold, worst (deg)
     - 26.4
     - 48.7
   * - ``lte_loop`` ss_hot, worst (deg)
     - 30.6
     - 55.7
   * - ``lte_loop`` ff_cold, worst (deg)
     - 33.8
     - 57.4
   * - ``lte_loop`` ff_hot, no load (deg)
     - 41.2
     - 66.0
   * - ``zout`` tt, ratio
     - 0.187
     - 0.209
   * - ``dc`` ss_cold, 1.62 V, vout_min_v (V)
     - 1.1697
     - 1.1698
   * - ``loop`` tt, ESR 0, 0 and 50 mA (deg)
     - 90.4, 57.2
     - 90.5, 56.1
   * - ``loop`` ff_cold, ESR 0, 50 mA (deg)
     - 55.5
     - 54.1
   * - ``load_step`` tt, error, undershoot, overshoot (mV)
     - 14.1, 33.6, 14.6
     - 14.0, 33.8, 14.6

The before figures at ss_cold, ss_hot, ff_cold and ff_hot are the worse of 0 and 50 mA only. At ff_hot with
no load the pass device leaks more than the set current, so that figure is taken with ea at
the amplifier's ceiling (see *No-load set point unreachable at ff_hot*), which the testbench
now places 10 mV under VIN.

N2 now sits between 0.11 V (ff_cold, no load) and 0.22 V (ss_cold, 50 mA). The shunt
current moved so much with the gate voltage at L 0.5 that the buffer could latch with M13 off,
so M14 and M15 were moved to L 0.75 (*LTE buffer held off by its shunt mirror*). The whole
sign-off run then gave 47.95 to 70.5 deg over every load and corner. Every figure in this note
comes from the testbench with a resistor standing in for the amplifier. With the real
amplifier on ea the loop misses at light load (*Amplifier stand-in in the buffer
testbenches*), so the row is still open.

Body tie and new pass device
----------------------------

With the real amplifier on ea, the gate window work changed the buffer as listed in *Pass gate
window*, section 3. Each step was priced on ``lte_loop`` at ss_cold with no load and ``zout`` at
tt, from copies of the testbench decks rerun with ngspice in the run folder, and the last row
from ``signoff sim`` runs.

.. list-table::
   :header-rows: 1

   * - Change
     - ss_cold 0 (deg)
     - tt 0.1 mA (deg)
     - zout ratio
   * - first cut
     - 36.3
     - 44.1
     - 0.249
   * - M13's n-well on ea, pass 45 mm at L 0.22
     - 48.1
     - 51.4
     - 0.289
   * - M15 ratio 9.6
     - 47.4
     - 49.1
     - 0.277
   * - and R3 25.2 kOhm
     - 46.1
     - 46.9
     - 0.264
   * - and pass 54 mm, M13 W 200
     - 47.4
     - 51.2
     - 0.281
   * - and R3 27.5 kOhm
     - 44.9
     - 47.1
     - 0.258
   * - n-well fed from ea through 1 MOhm
     -
     -
     - 0.308
   * - 45 mm, M15 ratio 9.6, M13 W 200, R3 27.5 kOhm, 30 fF of n-well on ea (kept)
     - 50.4
     - 51.4
     - 0.246

The kept state gives 50.4 to 53.7 deg at ss_cold (0 and 0.1 mA), tt, ss_hot and ff_cold
over every load, and 56.0 to 59.9 deg at ff_hot
(``signoff sim signoff/citron_rail.toml lte_loop --corner CORNER --at iload=0,0.0001,0.001,0.01,0.05``).
The ss_cold runs at 1, 10 and 50 mA were not made. The zout ratio is 0.246 at tt
(``signoff sim signoff/citron_rail.toml zout --corner tt``), with the comparison follower's load
mirror trimmed to 45.75 um for 24.79 against 24.92 uA. The testbench now sets 13 uA for no load,
the divider's current at tt. The outer loop at 50 mA and ESR 0 fell from 56.1 to 50.6 deg at
tt and from 54.1 to 48.7 deg at ff_cold (``signoff sim signoff/citron_rail.toml loop --corner
tt --at iload=0.05 --at esr=0``), through the larger gate.
