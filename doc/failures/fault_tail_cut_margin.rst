.. ----------------------------------------------------------------------------
.. fault_tail_cut_margin.rst  tail-cut fault no longer fails the outer margin
.. ----------------------------------------------------------------------------

Tail-cut fault no longer fails the outer margin
===============================================

The planted fault ``fault_tail_cut`` (the amplifier's six tail units at W 2.5 in place of
W 10) was aimed at ``phase_margin``. With the divider's speed-up capacitor at four units, the
sign-off run at commit 574574a found no item of that row going from pass to fail under the
fault, and the faults check failed.

Cause
-----

The speed-up capacitor cancels the divider's input pole and lifts the loop gain near
crossover, which adds about 10 deg of outer margin at every corner. A quarter of the tail
lowers the amplifier's transconductance and moves crossover down, where the margin is larger
still, so the cut no longer takes any point under 45 deg.

Fix
---

The fault is aimed at ``undershoot``, which it fails at four of the five corners with ESR 0
(61.5 mV at tt and 62.2 mV at ss_hot against 40 mV, ``signoff sim signoff/citron_rail.toml
load_step --corner CORNER --at esr=0`` on the patched copy), because the amplifier's output
rate falls with its tail. The patch itself is unchanged.
