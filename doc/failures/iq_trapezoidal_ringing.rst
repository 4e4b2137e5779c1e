.. ----------------------------------------------------------------------------
.. iq_trapezoidal_ringing.rst  iq testbench stalled at 0.1 mA
.. ----------------------------------------------------------------------------

Quiescent current testbench stalled at 0.1 mA
=============================================

After the LTE buffer was resized for its own loop margin, the ``iq`` testbench at tt and
0.1 mA ran for more than 25 minutes without finishing its 20 us transient, while 0, 1, 10 and
50 mA finished in seconds. The time step had fallen below 1 ps from the first nanosecond,
with every node still within 0.1 uV of its operating point. The same deck with the earlier
buffer finished in 2 s.

The output is a 1 nH inductor behind 1 uF with 1 uOhm of ESR, loaded by the pass device's
drain and little else at 0.1 mA. Trapezoidal integration leaves such a tank undamped, and its
numerical ringing held the step down. A 2 us run with Gear integration finished in 3 s and
showed no oscillation, and the sense-line loop gain at the same point gives 88 deg with a
single crossing (``signoff sim signoff/citron_rail.toml loop --corner tt --at iload=0.0001
--at esr=0``).

The ``iq`` testbench now uses Gear integration. It gives 67.9 to 70.1 uA over the five loads
at tt, the same as before within 0.1 uA.
