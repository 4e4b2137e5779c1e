.. ----------------------------------------------------------------------------
.. amp_gain_ff_hot.rst  amplifier gain under its budget at ff_hot
.. ----------------------------------------------------------------------------

Amplifier gain under its budget at ff_hot
=========================================

The amplifier's own row asks for 35 dB of DC gain, the low end of its 35 to 40 dB budget.
It is met at tt and ss_cold and missed at ff_hot, on the extracted layout and on the
schematic alike, because wiring capacitance does not move the DC gain. The figures are
listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted (dB)
     - Schematic (dB)
   * - tt
     - 35.82
     - 35.82
   * - ss_cold
     - 35.90
     - 35.90
   * - ff_hot
     - 33.58
     - 33.59

The extracted figures come from ``signoff run signoff/error_amp.toml``, and the schematic
figures from ``signoff sim signoff/error_amp.toml error_amp --corner CORNER --schematic``.
The circuit as it stood before the block was drawn gives the same 33.6 dB at ff_hot.

At ff_hot the balance point of the output sits at 1.66 V, 0.32 V under VIN, so M9 runs at
a low source-drain voltage. Its output resistance falls from 481 kOhm at tt to 372 kOhm,
and the pair's transconductance falls from 100 to 92 uS. These are schematic figures from
the device probes (gm and gds) that the block testbench read before its move to the drawn
cell, run with ``--schematic`` at tt and ff_hot. The NMOS side is not the limit there, with
ro_n near five times ro_p.

Three changes of the fold mirror were tried on the schematic block testbench at ff_hot
(``signoff sim signoff/error_amp.toml error_amp --corner ff_hot --schematic``). L 1.8 at the
same W/L gives 35.5 dB, but the longer mirror costs 4.2 deg of outer margin at ss_hot,
50 mA and ESR 0 on the schematic (51.7 to 47.5 deg), more than the extracted blocks leave
(46.8 deg at worst). L 1.6 gives 34.6 dB, and a W/L 1.5 times larger at L 1.4 gives 32.5
dB. The row stays on the pending list.
