.. ----------------------------------------------------------------------------
.. lte_body_tie_zout.rst  zout ratio lost to M13's well tie
.. ----------------------------------------------------------------------------

Zout ratio lost to the follower's well tie
==========================================

With M13's n-well moved from its source to ea (and the comparison follower's likewise), the
``zout`` ratio at tt rose from 0.258 to 0.289 on the 45 mm pass device, over the 0.25 limit
(``signoff sim signoff/citron_rail.toml zout --corner tt``). The follower improved by 14 % and
the LTE buffer by only 4 %.

Cause
-----

The source junction of M13 (37.7 um2 with 275 um of edge) now lies between the gate and ea
instead of being shorted. ea then follows the gate more closely near 1 MHz, and the LTE
buffer, whose output impedance rests on M13's source-gate signal, loses more than the plain
follower. A trial run with only that junction removed gave 0.270, and one with only the drain
junction removed gave no change.

Fix
---

M13 and its twin were narrowed to W 200 and R3 raised to 27.5 kOhm, with M15 at a ratio of
9.6 to keep I13 up at the ff_hot gate ceiling. The ratio is 0.246. The cost is ea at the
ss_cold low end, 0.126 V against the 0.16 V floor (*Pass gate window*, section 3).
