.. ----------------------------------------------------------------------------
.. zout_follower_current.rst  buffer comparison at unequal current
.. ----------------------------------------------------------------------------

Buffer comparison at unequal current
====================================

The ``zout`` testbench compared the LTE buffer with a plain follower that carried 24.65 uA
while the buffer drew 26.87 uA (``signoff sim signoff/citron_rail.toml zout --corner tt``,
which prints both currents). The follower's 23 fingers had been matched to the buffer's
current before M12 went to a ratio of 12, and were not resized with it. Its lower current
raised its output impedance, so the ratio read low by about 6 %: 0.236 for the buffer with
M13 at W 300, against 0.251 with the follower at the buffer's current. With the follower at
M13's width as well, the same buffer gave 0.267.

Cause
-----

The follower's mirror ratio was a copy of the buffer's currents at one moment, and nothing
checked the two currents against each other. A wider M13 also lowers the plain follower's
impedance, so a follower left at the old width favours a wider M13.

Fix
---

The follower is now M13's twin in width and layout geometry (W 200, 40 fingers) and its mirror
has 25 fingers of 1.932 um, which carry 25.26 uA against the buffer's 25.13 uA at tt, so the
comparison errs against the buffer by 0.5 %. M13 went back from W 300 to W 200, and the low end
was taken up by the pass device instead (*Low end of the gate window at I13's 3 sigma high*,
section 5). The row ``buffer_zout_room`` holds the ratio at 0.23 or less.
