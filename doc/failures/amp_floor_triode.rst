.. ----------------------------------------------------------------------------
.. amp_floor_triode.rst  amplifier output device in triode at ss_cold
.. ----------------------------------------------------------------------------

Amplifier output device in triode at ss_cold
============================================

At ss_cold, 1.62 V and 50 mA the gate window leaves ea at 0.113 V, and the first cut gave
5.9 dB of supply rejection at 10 kHz and 34.2 mV of load regulation there. The output device
M6 was five units of W 3, L 8 (W/L 0.375 each) at 10 uA, in strong inversion with a saturation
voltage near 0.2 V, so it sat in triode and its conductance swamped 1/ro_p.

Every NMOS unit of the mirrors is now W 12, L 4 (two fingers, W/L 3), which holds M6 in weak
inversion and lowers the conductance floor to the ea that 20 mV of input error gives at
ss_cold (``out_down_20mv_v`` of the ``error_amp`` testbench, 0.113 V before and 0.063 V after).
The steps tried are listed below, each from ``signoff sim signoff/citron_rail.toml psr --corner
ss_cold --at iload=0.05`` and ``dc --corner ss_cold --at vdd=1.62 --samples 0`` on the
schematic (the first two rows on a copy of the cells under ``build/``).

.. list-table::
   :header-rows: 1

   * - NMOS unit
     - ea at 50 mA
     - PSR at 10 kHz
     - Load regulation
     - ro_n / ro_p at tt
   * - W 3, L 8, ratio 5/3 (first cut)
     - 0.113 V
     - 5.9 dB
     - 34.2 mV
     - 11.2
   * - W 6, L 4, ratio 2
     - 0.112 V
     - 17.6 dB
     - 19.1 mV
     - 4.6
   * - W 12, L 4, ratio 2 (kept)
     - 0.112 V
     - 22.4 dB
     - 18.2 mV
     - 3.7

The row still misses, because ea stays where the gate window puts it. With M13's n-well moved
to ea on a trial copy of ``lte_buffer`` (not part of this cell), ea rose to 0.203 V and the
rejection at ss_cold became 39.9 dB with this amplifier against 27.2 dB with the first-cut
amplifier, with load regulation of 15.5 mV.
