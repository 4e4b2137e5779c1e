.. ----------------------------------------------------------------------------
.. lte_mirror_strings.rst  strings in the LTE mirrors move I13 with the corner
.. ----------------------------------------------------------------------------

Strings in the LTE mirrors move I13 with the corner
===================================================

With M11 drawn as four strings of two L 0.35 fingers in series in place of two single
fingers, M13's current rose from 12.10 to 13.34 uA at tt and from 12.51 to 15.21 uA at
ss_cold, both at 1.62 V and 50 mA with mean devices (``signoff sim signoff/citron_rail.toml
dc --corner tt --at vdd=1.62 --samples 0`` and the same at ss_cold, on a copy of the plain
extraction edited to match). M12's current rose by about 5 % at tt and 11 % at ss_cold.

Cause
-----

A string of two short fingers acts as one longer device, and its threshold and current differ
from those of M12's single L 0.35 fingers by an amount that weak inversion at -40 C magnifies.
M14's strings, at L 0.75, raise M15's current by a nearly constant 5 % at both corners.

Fix
---

M12 went from 24 to 23 fingers, which holds I12 and the quiescent current at tt. The 1.4 uA
that the strings add at ss_cold over tt are left, because fewer M12 fingers lower I13 at tt
too and cost zout ratio (*Low end of the gate window at I13's 3 sigma high*, section 3).
