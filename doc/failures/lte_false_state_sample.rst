.. ----------------------------------------------------------------------------
.. lte_false_state_sample.rst  regulator held at VIN by one mismatch sample
.. ----------------------------------------------------------------------------

Regulator held at VIN by one mismatch sample
============================================

After the error amplifier's NMOS mirrors went to ratio 2 (two more devices in the cell), the
``dc`` testbench at tt and 1.98 V with 30 samples gave a highest output of 1.978 V in sample 7
(``signoff sim signoff/citron_rail.toml dc --corner tt --at vdd=1.98 --samples 30``, schematic).
At no load that sample had ea at 1.980 V, M13 off, the gate at 1.374 V and the pass device
fully on. The next load point (1 mA) regulated at 1.211 V. The extra devices move every later
random draw, so sample 7 now holds another draw of the bias and LTE buffer devices than in the
first cut.

A 200 us transient of that sample from every node at 0 V (``uic``) ended at 1.979 V, so the
state is a stable one and not a choice of the operating point. Freezing one group at a time in
a copy of the sample's netlist (``mult=1e12``, which keeps every other draw) showed where it
comes from, as listed below.

.. list-table::
   :header-rows: 1

   * - Devices held at their mean
     - VOUT after 200 us
   * - none
     - 1.979 V
   * - error amplifier (and the first-cut amplifier in its place)
     - 1.979 V
   * - bias mirrors
     - 1.979 V
   * - LTE buffer
     - 1.580 V
   * - LTE buffer and bias mirrors
     - 1.167 V (regulating)

The group runs of the mismatch target confirm it. With mismatch drawn on M11 to M15 alone,
sample 7 starts the sweep at 1.618 V at a supply of 1.62 V and at 1.980 V at 1.98 V
(``signoff sim build/mismatch/lte.toml dc --corner tt --at vdd=1.62,1.98 --samples 30 -j 2``,
schematic), while every other group leaves it regulating. At ss_cold the same state takes sample 7 at both
supplies and sample 17 at 1.98 V (``signoff sim signoff/citron_rail.toml dc --corner ss_cold
--at vdd=1.62,1.98 --samples 30 -j 2``, schematic), so the row ``vout_high`` now reads 1.7515 V
there and 1.6574 V at tt, 1.98 V.

The state is the one described for the shunt mirror at L 0.5: with M13 off, M15's current
(set from ibn) reaches M12's (set from ibp) at a gate voltage far under VIN, so the amplifier
at its ceiling cannot turn M13 back on. No amplifier change can leave that state, because ea
would have to fall below the gate. The false-state inequality of the gate window (M12's current
above M15's at every gate voltage up to VIN - 0.1 V, for every sample) is not met by this draw
of the buffer's mirrors, which are not part of the amplifier.

Fix
---

M15 went to a ratio of 9.6 (W 14.4, from 12.8), which keeps M12's current above M15's up to
0.1 V under VIN with M13 off. The ``false_state`` testbench and its project row
``false_state_margin`` hold that inequality for every one of 30 samples at every corner and
both supplies, with a least margin of 2.06 uA (ss_cold, 1.98 V, sample 28). On the joined
circuit no sample of ``dc`` starts at VIN, and ``vout_high`` reads at most 1.2329 V (ff_hot,
1.98 V) over every corner in the whole sign-off run (``signoff run signoff/citron_rail.toml``,
schematic).
