.. ----------------------------------------------------------------------------
.. layout_via2_enclosure.rst  metal 3 short of the via2 rules
.. ----------------------------------------------------------------------------

Metal 3 short of the via2 rules
===============================

The first amplifier layout failed both DRC decks with 34 KLayout m3.1 and 112 m3.4
errors (35 met3.1 and 60 met3.4 in Magic). The ``via`` helper draws via2 as 0.28 by
0.37 um, which leaves metal 3 only 0.04 um past the 0.2 um cut on its short side and a
pad under the 0.3 um minimum width, while metal 3 must enclose via2 by 0.065 um. The 0.3
um metal 3 wires around those vias did not cover the shortfall either.

The layout script now paints a 0.37 um square of metal 3 under every via2, and its metal
3 wires are 0.4 um wide. Via3 has the same shortfall on metal 4 (0.06 against 0.065 um),
so the one via3 sits in a 0.4 um metal 4 wire. The shared helper is unchanged, and the
pads are painted in the amplifier's own script.
