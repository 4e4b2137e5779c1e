.. ----------------------------------------------------------------------------
.. outer_margin_follower_width.rst  outer margin with M13 at W 300
.. ----------------------------------------------------------------------------

Outer margin with M13 at W 300
==============================

With the low-end changes of the LTE buffer (commit a1ee63c) the outer loop keeps 47.08 deg at
ff_cold, 50 mA, ESR 0, against 50.27 deg on main, and the zout ratio at tt is 0.236 against
0.204 (``signoff sim signoff/citron_rail.toml loop --corner ff_cold --at iload=0.05 --at
esr=0`` and ``zout --corner tt``, plain extraction). Both meet their limits (45 deg and 0.25),
but not the 48 deg and 0.23 held in hand for the rest of the loop.

Cause
-----

On trial netlists, M13 at W 300 takes 1.85 deg and R3 at 0.85 of its length 0.55 deg, and
the strings in M11 and M14 take nothing. Drawing M13 as two rows with a larger n-well on ea
takes about 1.5 deg more. M13's larger capacitance on ea lowers the ea pole, and the lower R3
lowers the coupling gain, so the gate pole falls with the zout ratio.

Fix
---

Not mended. A narrower M13 gives back about 0.9 deg for each 50 um of W but costs 8 mV of ea
and so about 2 dB of supply rejection, which would take psr under its 35 dB limit
(*Low end of the gate window at I13's 3 sigma high*).
