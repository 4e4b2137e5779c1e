.. ----------------------------------------------------------------------------
.. amp_output_peaking.rst  amplifier output peaking from the follower
.. ----------------------------------------------------------------------------

Amplifier output peaking near 4 MHz
===================================

With the blocks first joined, the load step at tt left the pass gate ringing at 3 MHz with
0.2 V peak to peak, 30 us after the 50 mA edge, and the ``loop`` bench gave 23 deg at 50 mA
and ESR 0 (``signoff sim signoff/citron_rail.toml loop --corner tt --at iload=0.05 --at
esr=0``). Splitting the loop into stages showed the error amplifier's gain rising from 37 dB
at 1 kHz to 41.5 dB at 3 MHz and its phase falling through -164 deg at 5 MHz.

The cause is M13. A follower whose source drives a large capacitance presents a negative
conductance at its gate, near omega^2 Cgs CL / gm. With the 30 pF gate and W 400 um this
came close to the 6 uS of the amplifier's output, so the amplifier's output node was barely
damped. A narrower M13 (W 100) raised the margin to 45 deg but lost the ss_cold gate window.

The fix is a series 200 kOhm and 2 pF from the amplifier's output to ground, inside
``error_amp``. It keeps the node's conductance positive above 400 kHz and lowers the gain
there by about 5 dB, which also brings the 50 mA crossover down from 2.9 to 1.2 MHz. The
margin at tt, 50 mA, ESR 0 became 57 deg.
