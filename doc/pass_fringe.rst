.. ----------------------------------------------------------------------------
.. pass_fringe.rst  gate wiring capacitance of the pass device
.. ----------------------------------------------------------------------------

Pass gate fringe
================

1. Design
---------

The pass device has no layout yet, so its schematic carries the gate wiring capacitance of
one drawn segment, scaled by width. ``layout/pass_segment.tcl`` draws one of the 51 segments
that ``scripts/gen_pass_device.py`` types out: pfet_01v8, W 600 um as 60 fingers of 10 um,
L 0.15, from the PDK's generator. From L 0.15 to 0.18 the generator places its fingers at a
pitch of 0.48 um, more than L and a 0.29 um strip, because the contacted poly heads at the
ends of adjacent fingers set it. The generator contacts the fingers at alternate ends, so the
gate is strapped on metal 1 above and below the fingers and closed by a bar at each side.
Every source strip goes up through two via1 to a metal 2 strap on vin over the upper half of
the fingers, and every drain strip down to a metal 2 strap on vout over the lower half. The
n-well is tapped by an n-tap ring on vin. The segment passes Magic's full DRC, counted on
the flattened cell, with no error. Checked alone, the generator's cell flags the metal 1 pads
of its gate contacts as under the minimum area, and the straps drawn over them enlarge them.
The ports are labelled on metal 2 in the top cell, as listed in the table below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ``gate``
     - metal 2, left of the ring
     - gate straps
   * - ``vin``
     - metal 2
     - sources and n-well ring
   * - ``vout``
     - metal 2, right of the ring
     - drains

The segment is extracted capacitance-only by Magic (``extract all``, ``ext2spice`` with
``cthresh 0``, flattened), as the sign-off extraction of the drawn blocks is made. Only the
wiring capacitors count, because the device's intrinsic and overlap capacitance is in the
PDK's model. ``make pass-fringe`` rebuilds and extracts the segment and prints the figures.

2. Results
----------

The table below gives the gate's capacitance to each net from ``make pass-fringe`` at commit
1c0a52c (extracted layout of the L 0.15 segment).

.. list-table::
   :header-rows: 1

   * - Gate to
     - Per segment (fF)
     - Per um of width (fF)
     - At 30.6 mm (pF)
   * - ``vin`` (sources, n-well, tap ring)
     - 25.75
     - 0.0429
     - 1.313
   * - ``vout`` (drains)
     - 11.82
     - 0.0197
     - 0.603
   * - p-substrate
     - 0.66
     - 0.0011
     - 0.034

The earlier segments gave 0.0501 and 0.0258 fF/um at L 0.22 (commit a83ca27) and 0.0456 and
0.0224 fF/um at L 0.18 (commit 3cb3e30), to vin and vout. The gate sees vin more than vout because the n-well is on vin. With the tap ring removed
and the well left floating, the L 0.22 segment gave 17.8 fF to vin, 15.5 fF to vout and
8.6 fF to the well, so about 12 fF of the vin figure is the gate straps over the well and
beside the ring. The capacitance to the p-substrate comes from the gate port's metal 2 outside
the well.

The pass device's netlist holds the two figures as lumped capacitors between its ports
(``Cfs`` gate to vin, 1.313 pF, and ``Cfd`` gate to vout, 0.603 pF). The segment contains
only its own wiring, so the estimates of the gate bus and the output bus between the segments
(``Cwg`` 0.4 pF and ``Cwd`` 0.6 pF to ground) are kept. The segment's 0.66 fF to the
p-substrate is left out, since it belongs to the gate bus that ``Cwg`` stands for.

3. Effect on the regulator
--------------------------

This section records the runs made on the 45 mm pass device at L 0.22, when the fringe was
first added. The table below gives the outer loop at ff_cold, 50 mA and ESR 0 (``signoff sim
signoff/citron_rail.toml loop --corner ff_cold --at iload=0.05 --at esr=0``) and the load
step at ff_hot and ESR 0 (``signoff sim signoff/citron_rail.toml load_step --corner ff_hot
--at esr=0``). The three drawn blocks are extracted, either as the sign-off extraction gives
them or without the MIM plate-to-plate capacitance that it counts twice (*MIM plate-to-plate
capacitance counted twice*), with ``-D plain_error_amp=build/extracted_plain/error_amp.spice
-D plain_lte_buffer=build/extracted_plain/lte_buffer.spice`` after ``make plain-mim``. The
pass device, divider, soft start and top level are schematics.

.. list-table::
   :header-rows: 1

   * - Pass device
     - Blocks
     - Phase margin (deg)
     - Undershoot (mV)
   * - without fringe (commit fd25076)
     - sign-off extraction
     - 45.87
     - 39.51
   * - without fringe (commit fd25076)
     - MIM plates taken out
     - 45.37
     - 39.24
   * - with fringe (commit a83ca27)
     - sign-off extraction
     - 45.24
     - 39.56
   * - with fringe (commit a83ca27)
     - MIM plates taken out
     - 44.74
     - 39.26

With both corrections the margin at ff_cold is 0.26 deg under the 45 deg of the
``phase_margin`` row, while the sign-off extraction still shows it met. Over every corner,
load and ESR value of the row (``signoff sim signoff/citron_rail.toml loop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=0,0.0001,0.001,0.01,0.05 --at esr=0,0.01
--samples 0 -j 2``, at commit a83ca27) the least margin is 45.24 deg with the sign-off
extraction and 44.74 deg with both corrections, both at ff_cold, 50 mA and ESR 0. The next is
ss_hot at 50 mA and ESR 0, with 45.96 and 45.65 deg. The fringe changes the undershoot by
less than 0.1 mV, and taking out the plate-to-plate capacitance lowers it by about 0.3 mV.

With the fringe and the sign-off extraction, the buffer's own loop at ff_cold and 50 mA gives
61.77 deg (``signoff sim signoff/citron_rail.toml lte_loop --corner ff_cold --at
iload=0.05``), the zout ratio at tt 0.2325 against 0.228 before (``signoff sim
signoff/citron_rail.toml zout --corner tt``), and the start-up peak at ff_hot 1.2054 V
(``signoff sim signoff/citron_rail.toml startup --corner ff_hot --samples 0``). The other
rows, and these three at other corners and loads, were not run with the fringe.
