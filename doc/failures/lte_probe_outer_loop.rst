.. ----------------------------------------------------------------------------
.. lte_probe_outer_loop.rst  LTE loop probe inside the closed regulator
.. ----------------------------------------------------------------------------

LTE loop probe with the outer loop closed
=========================================

The LTE buffer's probe was first driven inside the whole regulator. At tt and 50 mA it
reported -29 deg, with a 30 dB peak near 1 MHz and two crossings, while the load step at the
same point settled cleanly and the sense-line probe gave 57 deg.

Breaking the buffer's loop also removes the buffer's gain boost from the outer loop. The
outer loop then sees a plain follower on the pass gate, a gate pole near 0.8 MHz and a
resonance of its own, so the measured gain carries poles that the working regulator does not
have, and a margin read from it means little. The ``lte_loop`` bench was returned to the
buffer alone on the real pass gate, with VOUT held behind 1 nH and ``ea`` driven through the
amplifier's output resistance and damper.
