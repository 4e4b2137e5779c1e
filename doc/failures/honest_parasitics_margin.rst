.. ----------------------------------------------------------------------------
.. honest_parasitics_margin.rst  outer margin with the pass gate fringe and plain MIMs
.. ----------------------------------------------------------------------------

Outer margin with the pass gate fringe and plain MIMs
=====================================================

1. Failure
----------

The landed circuit met the outer loop's margin and the undershoot by 0.87 deg and 0.5 mV
with the three drawn blocks extracted. Two corrections of the parasitics were then priced on
the two runs that bind: ``signoff sim signoff/citron_rail.toml loop --corner ff_cold --at
iload=0.05 --at esr=0`` and ``signoff sim signoff/citron_rail.toml load_step --corner ff_hot
--at esr=0``. The fringe was a stand-in of 2.25 pF from the gate to each of vin and vout in
the pass device's netlist, read off the extracted M13 at about 0.05 fF per um of width a side.
The MIM plate-to-plate capacitors (``Cw`` between ``gn`` or ``gp`` and ``n2c`` in the LTE
buffer, between ``nd`` and ``vss`` in the amplifier) were deleted by hand from the sign-off
extraction (``signoff extract signoff/citron_rail.toml error_amp lte_buffer``) and the
result passed with ``-D plain_error_amp=... -D plain_lte_buffer=...``. The table below gives
the four cases at commit fd25076 (extracted blocks, schematic pass device).

.. list-table::
   :header-rows: 1

   * - Parasitics
     - Phase margin, ff_cold (deg)
     - Undershoot, ff_hot (mV)
   * - as landed
     - 45.87
     - 39.51
   * - stand-in fringe alone
     - 45.03
     - 39.53
   * - plate-to-plate capacitors taken out alone
     - 45.30
     - 39.20
   * - both
     - 44.46
     - 39.23

With both, the margin misses the 45 deg of ``phase_margin``. The fringe costs the margin
0.8 deg and the undershoot nothing, and the plate-to-plate capacitors, which add to the
damper and the couplings, cost the margin 0.6 deg and lift the undershoot by 0.3 mV. The
measured fringe (*Pass gate fringe*, section 3) is 2.256 pF to vin and 1.161 pF to vout,
lighter on the drain side than the stand-in, so the trials below are pessimistic.

2. Trials
---------

The amplifier's tail current and the damper set ea's transconductance and impedance, which
the margin and the undershoot share. The trials were run on the landed layout's extraction
with the device sizes edited in the extracted netlist (tail W, RD's strip length, the MIM
units of CD) and in the schematic alike, so that the wiring capacitance is that of the landed
layout. Each used the stand-in fringe. The margin is that of ``loop`` at ff_cold, 50 mA,
ESR 0 without the plate-to-plate capacitors, which is the lower of the two extractions, and
the undershoot that of ``load_step`` at ff_hot, ESR 0 on the sign-off extraction, which is
the higher. RD is 16 strips at 590 Ohm plus 1112 Ohm/um. CD is counted at 2.03 fF/um2 of
unit area.

.. list-table::
   :header-rows: 1

   * - Tail units W (tail at tt)
     - RD (kOhm)
     - CD (pF)
     - Margin (deg)
     - Undershoot (mV)
     - Quiescent current at tt, 50 mA (uA)
   * - 8 (12.6 uA)
     - 250
     - 2.25
     - 44.46
     - 39.53
     - 77.9
   * - 10
     - 250
     - 2.25
     - 43.83
     -
     - 86.5
   * - 12
     - 250
     - 2.25
     - 43.23
     -
     - 95.0
   * - 10
     - 200
     - 2.25
     - 45.74
     - 38.42
     -
   * - 12
     - 167
     - 2.25
     - 45.98
     - 37.79
     -
   * - 12
     - 167
     - 1.84
     - 42.94
     -
     -
   * - 12
     - 167
     - 2.73
     - 48.58
     - 39.02
     -
   * - 12
     - 134
     - 2.25
     - 44.53
     -
     -
   * - 12
     - 187
     - 2.25
     - 45.92
     -
     -
   * - 12
     - 152
     - 2.25
     - 45.60
     -
     -
   * - 12
     - 167
     - 2.50
     - 47.41
     - 38.38
     - 95.0
   * - 12
     - 187
     - 2.50
     - 47.13
     -
     -
   * - 12
     - 167
     - 2.65
     - 48.20
     - 38.85
     -
   * - 13
     - 155
     - 2.50
     - 47.41
     -
     -
   * - 14
     - 143
     - 2.50
     - 47.25
     -
     -
   * - 14
     - 167
     - 2.50
     - 47.47
     - 37.40
     -
   * - 10
     - 200
     - 2.50
     - 46.96
     - 39.08
     -
   * - 10
     - 223
     - 2.50
     - 46.11
     - 38.43
     - 86.5
   * - 10
     - 178
     - 2.50
     - 47.27
     - 39.68
     -
   * - 10
     - 200
     - 2.09
     - 46.48
     -
     -
   * - 10
     - 250
     - 2.50
     - 44.65
     -
     -
   * - 10
     - 223
     - 2.58
     - 46.43
     -
     -
   * - 10
     - 250
     - 2.58
     - 44.91
     -
     -

More tail current alone lowers the margin, because RD, not the amplifier's own output
resistance, sets ea's impedance at crossover, so crossover rises with the transconductance.
With RD lowered in step with the current the crossover stays near 1.45 MHz and the margin
gains 1.3 to 1.5 deg, and a larger CD buys margin at about 0.6 mV of undershoot for each
0.25 pF. The quiescent current limits the tail. Both NMOS mirrors run at ratio 5/3, so the
amplifier draws 2.67 times its tail, and W 10 costs 8.5 uA at tt where W 12 costs 17 uA and
passes the 90 uA limit. The same W 10 costs the supply rejection at ss_cold 1.4 dB, because
the output device's resistance at ea's floor falls with its current.

3. Fix
------

The tail units are W 10 (15.8 uA at tt), RD is sixteen 12 um strips (223 kOhm at tt), and CD
is five 15.7 um units (2.5 pF), drawn in ``layout/error_amp.tcl``. The tail row grows 2 um
upward with its n-well and ring, RD keeps its bottom edge, and the fifth MIM unit takes the
place of the 11.2 um one, moved 2.25 um right and up. ``signoff run signoff/error_amp.toml``
at commit e40149e reports DRC clean, LVS matched and ``amp_gain`` at 33.98 dB at ff_hot
(33.6 dB before, still under its 35 dB).

4. Results
----------

The table below gives the two binding rows and their neighbours with the fix, the measured
fringe of the pass device and the three blocks extracted, on the sign-off extraction and
without the plate-to-plate capacitors (``make plain-mim``, then ``-D
plain_error_amp=build/extracted_plain/error_amp.spice -D
plain_lte_buffer=build/extracted_plain/lte_buffer.spice``). The pass device, divider, soft
start and top level are schematics. Every run is at commit 8d8d4d6 with the fringe merged.
After the merge of the shared layout helpers and bench capacitor (commit 6da64b3) the loop at
ff_cold, 50 mA, ESR 0 gives the same 46.87 and 46.39 deg, the load step at ff_hot, ESR 0 the
same 38.47 and 38.22 mV, the planted fault the same 40.5 deg at ff_hot with LVS matched, and
``signoff run
signoff/error_amp.toml`` the same area, DRC, LVS and gain.

.. list-table::
   :header-rows: 1

   * - Row, where
     - Before (fd25076, sign-off extraction)
     - Sign-off extraction
     - Without plate-to-plate capacitors
   * - ``phase_margin``, ff_cold, 50 mA, ESR 0 (worst of 50 points)
     - 45.87 deg
     - 46.87 deg
     - 46.39 deg
   * - ``phase_margin``, next worst, ss_hot, 50 mA, ESR 0
     -
     - 47.53 deg
     - 47.24 deg
   * - ``undershoot``, ff_hot, ESR 0 (worst of 10 points)
     - 39.51 mV
     - 38.47 mV
     - 38.22 mV
   * - ``undershoot``, ff_hot, ESR 10 mOhm
     -
     - 38.07 mV
     - 37.82 mV
   * - ``overshoot``, ff_hot, ESR 0 (worst of 10 points)
     - 17.04 mV
     - 16.72 mV
     - 16.70 mV
   * - ``quiescent_current``, tt, 50 mA
     - 77.9 uA
     - 86.5 uA
     -
   * - ``vout_low``, ss_cold, 1.62 V, 30 samples
     - 1.1658 V
     - 1.1662 V
     -
   * - ``psr``, ss_cold (listed miss)
     - 24.9 dB
     - 23.5 dB
     -
   * - ``buffer_zout_ratio``, tt
     - 0.228
     - 0.226
     -
   * - ``lte_loop_margin``, ff_cold, 50 mA and no load
     - 61.8 deg
     - 60.9 deg
     -
   * - ``amp_gain``, ff_hot (listed miss)
     - 33.6 dB
     - 33.98 dB
     -

The commands were ``signoff sim signoff/citron_rail.toml loop --at
iload=0,0.0001,0.001,0.01,0.05 --at esr=0,0.01 -j 2`` (every corner), ``load_step --at
esr=0,0.01 -j 2`` (every corner on the sign-off extraction, ff_hot alone without the
plate-to-plate capacitors), ``iq --corner tt --at iload=0.05``, ``dc --corner ss_cold --at
vdd=1.62 --samples 30 -j 2``, ``psr --corner ss_cold``, ``zout --corner tt``, ``lte_loop
--corner ff_cold --at iload=0.05,0`` and ``signoff run signoff/error_amp.toml``. The
supply-rejection miss grows by 1.4 dB, more than the others move. The margin without the
plate-to-plate capacitors stays 0.1 deg under the 46.5 deg aimed at, and the larger CD that
would close it costs the undershoot its room (the 2.65 pF trial). The start-up peak at ff_hot
is 1.2061 V (``startup --corner ff_hot --samples 0``). The other corners of the dc, psr, zout
and startup rows were not run with the fix.

The planted fault ``fault_tail_cut`` now types the tail units at W 2.5. Applied to a copy of
the tree, it takes the tail at ff_cold from 15.9 to 4.6 uA and ``phase_margin`` at 50 mA,
ESR 0 to 40.5 deg at ff_hot, 44.1 deg at ff_cold and 44.9 deg at ss_cold (``signoff sim
signoff/citron_rail.toml loop --at iload=0.05 --at esr=0 -j 2``), with DRC clean and LVS
matched in ``signoff run signoff/error_amp.toml``.
