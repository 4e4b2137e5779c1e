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
while enabled, and ``off``, its complement. The trigger is sized for thresholds near 0.6 and
0.4 times VIN (about 1.08 and 0.72 V at 1.8 V), so a slow edge from another domain does not
toggle the regulator. The trigger draws only leakage at either level.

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

3.1 Sense and comparison
------------------------

MSN is one pfet_01v8 finger at L 0.15 beside the pass device, W 10 against the pass device's
30.6 mm, with the same gate. Its drain is on ``vout``, so its current goes to the load and
costs no quiescent current, and its source reaches VIN through a small sense resistor RSN. The
sense current Is drops a few tens of millivolts across RSN, so the sense device sees the pass
device's drain-source voltage less that drop at every output voltage, a short included. At
L 0.15 that matters, because drain-induced barrier lowering is strong. Single-device operating
points give a copy ratio of 1/2250 to 1/2455 over the five corners with both drains at the same
voltage, but with the sense drain held 0.6 V above the pass device's drain (a ground-referenced
sense node) a W 1.2 device moves from 1/17000 to 1/24700 to 1/27000 to 1/92000.

The set point is compared on the VIN side. A second resistor RO of the same kind runs from VIN
to a node ``ref`` and carries a bias current Ib. A small PMOS pair compares the two drops. Its
diode side sits on the sense node, its other side has its source on ``ref`` and its drain on
the limiter node ``vc``, and each side is loaded by an NMOS sink of Ib copied from ``vbp``
through one diode branch. Below the set point ``vc`` is held at 0 V by its sink. Once Is RSN
passes Ib RO, the second device carries more than its sink and ``vc`` rises, charging CL. The
limit is therefore set by a resistor ratio and a bias current,

    I_lim = N Ib RO / RSN

with N near 2300 and a correction for the sense device's degeneration by Is RSN. The sinks and
the diode branch are the limiter's whole quiescent cost, about 2 to 3 uA at every load, against
the 7.5 uA left under the 90 uA row.

3.2 Clamp onto ea
-----------------

MCL is an NMOS source follower from VIN whose gate is ``vc`` and whose source is ``ea``. While
the limiter is off its gate is at 0 V, so it is off at every value of ``ea``. Above the set
point it lifts ``ea``, against the amplifier's output sink (about 26 uA, since the amplifier
sees a low output and saturates), and the LTE buffer lifts the gate with it. The follower makes
``ea`` a low-impedance node during the limit, so ``ea`` does not add a second slow pole.

3.3 The limiter's loop
----------------------

In a short the output capacitor no longer sets a pole, and the amplifier is saturated, so the
loop is the limiter's own: ``vc`` to ``ea`` (follower, gain near 0.9), ``ea`` to the gate (M13,
near 0.9), the gate to the pass current (gm of the pass device, about 1 A/V at 100 mA with VIN
across it), the pass current to the sense current (1/N), the sense current to the pair's
current (RSN times the pair's gm) and back onto ``vc``, where CL integrates. The crossover is

    fu = (gm_pass / N) RSN gm_pair 0.8 / (2 pi CL)

which is near 1 MHz with N = 2300, RSN = 1 kOhm, gm_pair = 60 uS and CL = 4 pF. The other poles
are the gate (the LTE buffer's output impedance against the pass gate), well above 5 MHz, and
the sense and mirror nodes, above 50 MHz. CL is a MIM capacitor.

3.4 Set point
-------------

The short-circuit current must lie between 75 and 200 mA at every corner and supply. The set
point is aimed at about 120 mA, the geometric middle of the range, and the trip with the output
in regulation at no less than 1.3 times the rated 50 mA. The spread comes from the copy ratio
(about 4 %), the resistor ratio, the pair's offset against Ib RO, and the degeneration of the
sense device, which moves with its overdrive and so with the corner.

4. Start-up and recovery
========================

When ``en`` rises, ``on`` releases the soft start, the bias block starts from the bench
current, and the output follows the reference filter as in a supply start-up. A short pulse low
on ``en`` at 50 mA resets the filter, so the output falls under the load until it meets the
rising reference and then follows it up.

When a short is removed, the output rises at the limit current less the load, about 0.1 V/us.
As it nears 1.2 V the amplifier leaves its low rail and takes ``ea`` back from the follower,
and ``vc`` falls as its sink discharges CL. The peak is held to 1.26 V.

5. Checks
=========

Each property is held by a row of the sign-off run at the corners listed.

.. list-table::
   :header-rows: 1

   * - Property
     - Bench
     - Limit
     - Corners
   * - shutdown current from VIN, output at 0 V
     - ``enable``
     - at most 1 uA
     - tt (printed at every corner)
   * - start-up from ``en`` with VIN present, no load and 50 mA
     - ``enable``
     - the start-up rows' limits
     - every corner
   * - ``en`` low for 2 us at 50 mA, then high
     - ``enable``
     - the start-up rows' limits
     - every corner
   * - output current into a short
     - ``short``
     - 75 to 200 mA
     - every corner, both supplies
   * - output peak after the short is removed
     - ``short``
     - at most 1.26 V
     - every corner, both supplies
   * - load at which the limiter trips, over 50 mA
     - ``short``
     - printed with its margin
     - every corner, both supplies
   * - quiescent current with the sense branch
     - ``iq``
     - the quiescent-current row
     - tt
