.. ----------------------------------------------------------------------------
.. i13_spread_attempts.rst  mismatch spread of M13's current
.. ----------------------------------------------------------------------------

Mismatch spread of M13's current
================================

M13 carries I13 = I12 - I15, the difference of the source mirror (M11 to M12, ratio 12, about
24 uA) and the shunt mirror (M14 to M15, ratio 11.7, about 11.7 uA). The plan asks for a sigma
of I13 under 5 % (citron-rail architecture, section 8.2), which is 0.63 uA about 12.6 uA.

On the schematic, the 30 mismatch samples of the ``dc`` testbench at ss_cold and 1.62 V give
I13 a mean of 12.92 uA and a sigma of 2.98 uA (23.1 %) at 50 mA. Sample 27 carries 20.1 uA,
its ea reaches 0 V and its output collapses, so vout_low reads -2.155 V at mean less 3 sigma.
Without that sample the sigma is 2.71 uA. The extracted blocks give 2.4 uA about 12.6 uA
(Pass gate window, section 2).

Cause
-----

Mismatch was drawn on one device group at a time, as in Output spread by mismatch group,
section 1, with the groups below and the freeze check passed. The sigma of I13 over the same
30 samples is listed below (schematic, ``signoff sim build/mismatch/GROUP.toml dc --corner
ss_cold --at vdd=1.62``).

.. list-table::
   :header-rows: 1

   * - Drawn group
     - Sigma of I13 (uA)
   * - M11
     - 2.46
   * - M12
     - 0.79
   * - M14
     - 1.06
   * - M15
     - 0.25
   * - bias_mirrors, every device
     - 0.55
   * - root sum of squares
     - 2.86
   * - every device
     - 2.98

M11 gives three quarters of the variance. M12 alone gives 0.79 uA, more than the whole
budget, so no change confined to the reference devices or the bias currents can reach 5 %.
M11's gate sits behind Rc1 (1.46 MOhm) and loads the coupling only under its 54 kHz corner,
but M12's gate is on gp, directly behind Cc1.

Attempts
--------

Each attempt edits the schematic cells alone, and the cells were restored between attempts.

1. Longer L at the same W and ratios. M11 and M12 at L 0.7, M14 and M15 at L 1.5, which
   doubles the gate area on gp and gn.
2. Lower gm/Id at the same gate area. Half the width at twice the length (M11 W 2.1 nf 1,
   M12 W 25.2 nf 12, both at L 0.7, M14 W 0.75 and M15 W 8.8 nf 11, both at L 1.5).
3. Four times the reference units, fed by four times the bias current. M11 at W 16.8 nf 8
   and M14 at W 6 nf 4, with ibp at 8 uA from four output units of bias_mirrors and ibn at
   4 uA from two parallel units in place of two in series. M12 and M15 are unchanged, so the
   ratios become 3 and 2.93 and the gate load on gp and gn stays as it is.

Attempts 1 and 3 were also run together, for the ``dc`` and ``zout`` testbenches alone. The
spread at ss_cold, 1.62 V and 50 mA is listed below.

.. list-table::
   :header-rows: 1

   * - Change
     - I13 mean (uA)
     - I13 sigma (uA)
     - vout_low (V)
   * - none
     - 12.92
     - 2.98 (23.1 %)
     - -2.155
   * - 1, longer L
     - 12.65
     - 1.92 (15.2 %)
     - 1.1086
   * - 2, lower gm/Id
     - 12.76
     - 2.23 (17.5 %)
     - 0.411
   * - 3, reference units
     - 12.20
     - 1.48 (12.1 %)
     - 1.1675
   * - 1 and 3
     - 12.12
     - 0.99 (8.1 %)
     - 1.1679

In attempt 1 no sample collapses, but the sample at 17.3 uA falls to 1.058 V at 50 mA. In
attempt 2 sample 27 collapses again. The rows that the mirrors move are listed below, with
the zout ratio at tt, the outer phase margin at 50 mA and ESR 0, the buffer's own margin at tt
and 50 mA, psr at ss_cold and 50 mA, and the undershoot at ff_hot with ESR 0.

.. list-table::
   :header-rows: 1

   * - Change
     - zout ratio
     - Margin, ff_cold (deg)
     - Margin, ss_hot (deg)
     - Own margin (deg)
     - psr (dB)
     - Undershoot (mV)
   * - none
     - 0.2137
     - 51.36
     - 52.16
     - 55.21
     - 26.04
     - 37.83
   * - 1, longer L
     - 0.2441
     - 49.82
     - 50.70
     - 53.98
     - 26.16
     - 37.26
   * - 2, lower gm/Id
     - 0.2855
     - 47.85
     - 48.80
     - 56.93
     - 25.99
     - 37.38
   * - 3, reference units
     - 0.2141 (0.2754)
     - 51.45
     - 52.06
     - 55.31
     - 26.27
     - 38.06
   * - 1 and 3
     - 0.2448 (0.3149)
     - not run
     - not run
     - not run
     - not run
     - not run

Attempt 3 raises the buffer's own current from 26.9 to 36.0 uA. The ``zout`` testbench
compares the buffer with the plain follower at equal current, and the follower's load mirror
is sized to the buffer's M11, M12 and M14 branches (24.8 uA). The figures in parentheses come
from the same run with the follower's M3 at 34 fingers in place of 23 (35.8 uA). Attempt 3
also raises the quiescent current at tt and 50 mA from 77.94 to 86.98 uA, against 90 uA. The
bias block's own row holds ibp at 1.8 to 2.2 uA and was not rerun. The ``ceiling`` and
``false_state`` testbenches were not run for any attempt.

Every figure above comes from the schematic, with these commands.

::

    signoff sim signoff/citron_rail.toml dc --corner ss_cold --at vdd=1.62 --schematic
    signoff sim signoff/citron_rail.toml zout --corner tt --schematic
    signoff sim signoff/citron_rail.toml loop --corner ff_cold --at iload=0.05 --at esr=0 --schematic
    signoff sim signoff/citron_rail.toml loop --corner ss_hot --at iload=0.05 --at esr=0 --schematic
    signoff sim signoff/citron_rail.toml lte_loop --corner tt --at iload=0.05 --schematic
    signoff sim signoff/citron_rail.toml psr --corner ss_cold --at iload=0.05 --schematic
    signoff sim signoff/citron_rail.toml load_step --corner ff_hot --at esr=0 --schematic
    signoff sim signoff/citron_rail.toml iq --corner tt --at iload=0.05 --schematic

The mean and sigma of I13 are taken over the 30 values of ``i13_ua`` in the sample folders
of the ``dc`` run, with n - 1.

Conclusion
----------

Not mended, and the cells are unchanged. No attempt reaches 5 %. Longer mirrors (attempt 1)
leave 15 % and take the zout ratio from 0.214 to 0.244 on the schematic. The extracted blocks
have so far added about 0.014 to the ratio (0.2277 in Zout ratio and outer loop on the
extracted blocks), so attempt 1 would miss once drawn. Trading gm/Id at a fixed gate area
(attempt 2) loses coupling gain faster than it gains matching. Larger reference units (attempt
3) move the largest term off the coupling path and keep vout_low at this corner, but cost 9 uA
of quiescent current and miss the zout ratio once the follower carries the same current.

Reaching 0.63 uA needs M12's own term at least halved, which takes about four times its gate
area on gp at the same gm, with every other term together under 0.5 uA. Twice the area at twice
the length (attempt 1) already costs 0.030 of zout ratio and 1.5 deg of outer margin, so the
present coupling cannot carry the mirrors that 5 % needs. The row stays on the pending list.
