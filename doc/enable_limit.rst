.. ----------------------------------------------------------------------------
.. enable_limit.rst  enable input and output current limit
.. ----------------------------------------------------------------------------

==========================================
citron-rail enable and current limit
==========================================

1. Design
=========

Two blocks are added to the regulator. ``enable`` takes a VIN-level input ``en`` and, while it
is low, removes every bias current, holds the pass gate and the amplifier output at VIN,
resets the soft start and discharges the output. ``current_limit`` copies the pass current
with a small sense device and, once the copy passes a reference current, lifts the amplifier
output through a source follower, so that the buffer raises the pass gate and holds the output
current near its set point.

The drawn blocks (``error_amp``, ``lte_buffer`` and ``bias_mirrors``) are not changed. Every
switch sits on a net that already leaves a drawn block, so its layout, LVS and extraction stand
as they are.

The ports of the top cell become the following.

.. list-table::
   :header-rows: 1

   * - Pin
     - Function
     - Range
   * - ``vin``
     - input supply
     - 1.62 to 1.98 V
   * - ``vout``
     - regulated output
     - 1.2 V, 0 to 50 mA, current-limited
   * - ``vsense``
     - top of the divider, joined to ``vout`` at the load
     - as ``vout``
   * - ``vref``
     - reference
     - 0.6 V through its source resistance
   * - ``ibias``
     - bias current, sunk
     - 2 uA while enabled, open while disabled
   * - ``en``
     - enable, active high, VIN level
     - 0 to VIN, no internal pull
   * - ``vss``
     - ground
     -

2. Enable
=========

2.1 Input
---------

``en`` drives a CMOS Schmitt trigger supplied from VIN. Its two outputs are ``on``, at VIN
while enabled, and ``off``, its complement. The trigger's thresholds lie near 0.59 and 0.36
times VIN (1.06 and 0.65 V at tt, ``signoff sim signoff/citron_rail.toml enable_input --corner
tt``), so a slow edge from another domain does not toggle the regulator. The trigger draws
only leakage at either level. ``off`` also drives the soft start's second discharge switch and
the current limit's reset.

2.2 Switches
------------

The table below lists the power-down devices. Each one is off while enabled, and every one
that touches an analog net is a small, long device, so that its off leakage and junction
capacitance are negligible on that net.

.. list-table::
   :header-rows: 1

   * - Device
     - Net
     - While disabled
     - Reason
   * - MTN, MTP
     - ``ibias`` to the bias block's input
     - open transmission gate (W 4, L 0.15, under 10 mV of drop while enabled)
     - the pin is open, so a bias source with compliance to VIN stops
   * - MBN
     - bias input to ``vss``
     - on
     - every NMOS mirror gate goes to 0 V
   * - MBP
     - ``vbp`` to VIN
     - on
     - every PMOS mirror (the amplifier tail, ibn, the limiter's sinks) is off
   * - MEA
     - ``ea`` to VIN
     - on
     - M13's gate and n-well at VIN, so that the follower cannot conduct from the gate
   * - MGP
     - ``gate`` to VIN
     - on
     - the pass device off
   * - MDS
     - ``vout`` to ``vss``
     - on (W 24, L 0.18)
     - output discharge, sized against the pass device's leakage at ff_hot (1.5 mA), so the
       open output rests near 50 mV there
   * - MDE (in ``soft_start``)
     - reference filter to ``vss``
     - on
     - the soft start is empty within a few hundred ns of ``en`` falling

The soft start keeps its own discharge switch, whose gate is driven from the reference while
VIN is low. With 0.6 V of gate that switch alone leaves 0.38 V on the filter 2 us after a
disable at ss_cold, so MDE, driven from ``off`` at VIN level, empties it while disabled.

The ``ibias`` pin is left open while disabled. A bias source with compliance to VIN (a PMOS
mirror output, as the testbenches model it) then runs out of drain voltage and stops. An
ideal current source would instead lift the pin above VIN into a junction.

2.3 Shutdown current
--------------------

With ``en`` low and the output at 0 V, every block is unbiased and the current from VIN is
leakage. The pass device dominates. With its gate at VIN and 1.8 V across it, the 30.6 mm
device at L 0.15 leaks 3.3 uA at tt, 27 C, 1.3 mA at ff, 85 C, 1.98 V, and 1.1 nA at ss,
-40 C (single-device operating points). The 1 uA asked for at tt is therefore not reachable
with this pass device and no supply above VIN. At L 0.18 and equal W/L the device leaks 9.3 nA
at tt, but that length gave up 46 mV of the gate at ss_cold, and with it the supply rejection
there (Pass gate window, section 6). The shutdown row stands open with its figures.

3. Current limit
================

3.1 Sense
---------

MSN is four pfet_01v8 fingers at L 0.15 beside the pass device, W 40 against its 30.6 mm (a
ratio of 765), with the pass device's gate. Their drains are on ``vout``, so their current goes
to the load and costs no quiescent current. Their source reaches VIN through RSN, sixteen
1.2 kOhm strips of res_high_po in parallel (75 Ohm), so that the sense device sees the pass
device's drain-source voltage less 12 mV at the set point, at every output voltage, a short
included. At L 0.15 that matters, because drain-induced barrier lowering is strong
(Ground-referenced current sense at L 0.15). Four fingers in place of one halve the threshold
spread of the copy (Short current spread by mismatch).

The sense device's source is therefore 12 mV under the pass device's at the limit and 5 mV
under it at 50 mA. A sense device with its source on VIN would need its drain held at the
output's voltage from 0 to 1.2 V by an amplifier, which has no headroom at VIN 1.62 V with the
output at 1.2 V.

3.2 Comparison
--------------

The set point is compared on the VIN side. RO, ten strips of the same unit in series, runs from
VIN to ``ref`` and carries 1 uA, so the set point is 12 mV in every resistor corner. A PMOS pair
(W 8 and W 16, L 8) compares the two drops: MP1, diode-connected on the sense node on a 0.5 uA
sink, and MP2, with its source on ``ref`` and its drain on the limiter node ``vc`` on a 1 uA
sink. The sinks are copied from ``vbp`` through one diode branch of four bias units in series
(0.5 uA). Below the set point ``vc`` is held at 0 V. Above it MP2 carries more than its sink
and charges CL (three 30 um MIM units, 5.5 pF). MP2 and its sink are twice MP1 and its sink,
so that CL is discharged quickly after the first microseconds of a short (Limiter integrator slow to unwind after a short). The
limiter's whole quiescent cost is about 1.9 uA at every load.

3.3 Pull-up onto ea
-------------------

``vc`` drives MN3 (degenerated by 5.5 kOhm) into MPD, the diode of a 1 to 10 PMOS mirror whose
output MCL lifts ``ea`` against the amplifier's output sink (about 26 uA, the amplifier sees a
low output and saturates). The LTE buffer lifts the gate with it. A PMOS mirror is needed
because at ff_hot the short needs ``ea`` about 0.4 V under VIN, where no NMOS follower from VIN
reaches (Limiter follower onto ea short of headroom). While ``vc`` is up, MLD switches 21.8 kOhm from
``ea`` to ``vss``, so that ``ea`` is a low-impedance node and adds no second slow pole. MOFF
holds ``vc`` at 0 V while the regulator is disabled.

3.4 The limiter's loop
----------------------

In a short the output capacitor no longer sets a pole and the amplifier is saturated, so the
loop is the limiter's own: ``vc`` to ``ea`` through MN3 and the mirror, ``ea`` to the gate
through M13, the gate to the pass current (gm of 2.3 to 4.4 A/V at the short's current with
VIN across the pass device), the pass current to the sense current (1/765), the drop across RSN
to MP2's current, and back onto ``vc``, where CL integrates. A voltage break at ``vc`` in a
hard short gave a phase margin of 55.5 to 69.5 deg at a crossover of 0.35 to 0.42 MHz at
ss_hot and ff_cold, both supplies (scratch deck with a copy of the cell, not a project
testbench), under the gate pole.

3.5 Set point
-------------

The short-circuit current must lie between 75 and 200 mA at every corner and supply. It sits
near 130 to 166 mA, and the limiter trips with the output in regulation at no less than 1.3
times the rated 50 mA (row ``limit_off_margin``). Ten mismatch samples at tt and 1.98 V give a
short current of 112 to 171 mA and a trip ratio of 1.60 to 2.74 (mean 2.12, sigma 0.33).

4. Start-up and recovery
========================

When ``en`` rises, ``on`` releases the soft start, the bias block starts from the bench
current, and the output follows the reference filter as in a supply start-up. A short pulse low
on ``en`` at 50 mA resets the filter, so the output falls under the load until it meets the
rising reference and then follows it up.

When a short is removed, the output rises at the limit current less the load, about 0.1 V/us.
As it nears 1.2 V the amplifier leaves its low rail and takes ``ea`` back from the pull-up,
and ``vc`` falls as its sink discharges CL. The peak is held to 1.26 V.

5. Checks
=========

Each property is held by a project row of the sign-off run at the corners listed.

.. list-table::
   :header-rows: 1

   * - Property
     - Row (testbench)
     - Limit
     - Corners
   * - shutdown current from VIN and the bias pin, output at 0 V
     - ``shutdown_current`` (``shutdown``)
     - at most 1 uA
     - tt, and printed at every corner by ``shutdown_current_corners``
   * - open output with ``en`` low, no load
     - ``shutdown_output`` (``shutdown``)
     - at most 100 mV
     - every corner
   * - start-up from ``en`` with VIN present, no load and 50 mA
     - ``enable_startup_time``, ``enable_startup_peak`` (``enable``)
     - 100 us, 1.26 V
     - every corner
   * - ``en`` low for 2 us at 50 mA, then high
     - ``enable_toggle_time``, ``enable_toggle_peak`` (``enable``)
     - 100 us, 1.26 V
     - every corner
   * - output current into a short, over its settled last 10 us
     - ``short_current_min``, ``short_current_max`` (``short``)
     - 75 to 200 mA
     - every corner, both supplies
   * - output peak after the short is removed
     - ``short_recovery_peak`` (``short``)
     - at most 1.26 V
     - every corner, both supplies
   * - load at which the limiter trips, over 50 mA
     - ``limit_off_margin`` (``short``)
     - at least 1.3
     - every corner, both supplies
   * - quiescent current with the limiter's branches
     - ``quiescent_current`` (``iq``)
     - at most 90 uA
     - tt
