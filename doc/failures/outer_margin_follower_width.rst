.. ----------------------------------------------------------------------------
.. outer_margin_follower_width.rst  outer margin with M13 at W 300
.. ----------------------------------------------------------------------------

Outer margin with M13 at W 300
==============================

With the low-end changes of the LTE buffer (commit a1ee63c) the outer loop at 50 mA and ESR 0
keeps the margins listed below, against those of main (commit 3cb3e30), and the zout ratio at
tt is 0.236 against 0.204 (``signoff sim signoff/citron_rail.toml loop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=0.05 --at esr=0 -j 2`` and ``zout --corner tt``,
plain extraction, mean devices, main's buffer from a copy of its extraction).

.. list-table::
   :header-rows: 1

   * - Corner
     - Main (deg)
     - a1ee63c (deg)
   * - tt
     - 51.43
     - 47.50
   * - ss_cold
     - 49.36
     - 45.61
   * - ss_hot
     - 51.21
     - 46.72
   * - ff_cold
     - 50.27
     - 47.08
   * - ff_hot
     - 51.65
     - 48.13

Every other load and ESR value at ss_cold and ss_hot keeps at least 50.16 deg. Both rows meet
their limits (45 deg and 0.25), the margin by 0.6 deg at ss_cold, but neither keeps the 48 deg
and 0.23 held in hand for the rest of the loop.

Cause
-----

On trial netlists at ss_cold, 50 mA, ESR 0, the strings in M11 and M14 with M12 at 23 fingers
give 1.1 deg more than main, R3 at 0.85 of its length takes 0.9 deg, and M13 at W 300 takes
3.3 deg (1.85 deg at ff_cold). Drawing M13 as two rows with a larger n-well on ea takes about
1.5 deg more at ff_cold. M13's larger capacitance on ea lowers the ea pole, and the lower R3
lowers the coupling gain, so the gate pole falls with the zout ratio.

Fix
---

Not mended. A narrower M13 gives back about 1.1 deg at ss_cold for each 50 um of W, but costs
about 8 mV of ea and so 2 dB of supply rejection, which would take psr under its 35 dB limit
(*Low end of the gate window at I13's 3 sigma high*). The load step was not rerun.
