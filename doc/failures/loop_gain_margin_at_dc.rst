.. ----------------------------------------------------------------------------
.. loop_gain_margin_at_dc.rst  gain margin lost on an inverted loop
.. ----------------------------------------------------------------------------

Gain margin missing on a loop inverted at DC
============================================

A loop with positive feedback at DC starts with its phase already past -180 deg. The first
cut of ``citron.loop`` looked only for passes through -180 deg, found none, and reported no
gain margin for it. The case was seen in the package's own tests on a loop of gain -75 with
one pole.

The fix places the lowest-frequency phase in (-270, 90] deg, so the inversion counts as lag,
and counts the lowest point itself when it already lies past -180 deg. The same loop now
gives a phase margin of -89.2 deg and a gain margin of -37.5 dB, and both cases are kept in
``tests/test_loop.py``.
