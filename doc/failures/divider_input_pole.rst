.. ----------------------------------------------------------------------------
.. divider_input_pole.rst  outer margin lost to the divider's input pole
.. ----------------------------------------------------------------------------

Outer margin lost to the divider's input pole
=============================================

With the low end's LTE buffer (M13 at W 300) and the ceiling clamp, the outer loop's least
margin at 50 mA and ESR 0 fell to 45.61 deg at ss_cold and 46.9 deg at ff_cold. Doubling the
divider's unit length to save 5.6 uA of quiescent current took it to 43.6 and 45.3 deg
(``signoff sim signoff/citron_rail.toml loop --corner ss_cold --at iload=0.05 --at esr=0``).

Cause
-----

The divider's Thevenin resistance and the input pair's gate capacitance form a pole inside the
loop, near 3 MHz with the longer units, about twice the crossover at 50 mA. It moves down as
the divider's current falls.

Fix
---

MIM units of 15.7 um across the divider's upper string, with their top plates on fb, cancel
that pole. One unit (about 0.5 pF) gave 53.3 and 52.9 deg at ss_cold and ff_cold, and two gave
57.3 and 58.1 deg with the longer divider. With two units the undershoot was 35.6 mV at tt in
the sign-off run at commit 5e656ea, within 0.4 mV of the 36 mV held as room. Four units (about
2 pF) lift the loop gain near crossover as well and take it to 33.7 mV at tt and 33.0 mV at
ss_hot on the plain extraction, for 0.6 deg of margin. The divider draws 7.4 uA at tt in place
of 13 uA.
