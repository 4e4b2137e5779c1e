.. ----------------------------------------------------------------------------
.. lte_follower_finger_width.rst  M13 loses ea with wider fingers
.. ----------------------------------------------------------------------------

M13 loses ea with wider fingers
===============================

M13 at W 300, drawn as one row of 40 fingers of W 7.5 to keep the row's length, gave ea of
0.1785 V at ss_cold, 1.62 V and 50 mA with mean devices, against 0.1834 V for the same W as 60
fingers of W 5 on the trial netlist (``signoff sim signoff/citron_rail.toml dc --corner ss_cold
--at vdd=1.62 --samples 0``). The 30 samples gave psr 34.56 dB against the 35 dB limit
(commit bc2bfc9).

Cause
-----

The kit's lvt model is binned by finger width, and at this corner a W 7.5 finger needs more
source-gate voltage than a W 5 finger at the same current per um.

Fix
---

M13 is drawn as two rows of 30 fingers of W 5 in one n-well on ea, with the gate contacts
on the outer sides of the rows (commit a1ee63c). Ea came back to 0.1815 V (mean of 30
samples) and psr to 35.31 dB. The larger well on ea costs about 1.5 deg of outer margin at
ff_cold (*Outer margin with M13 at W 300*).
