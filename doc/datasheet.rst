.. ----------------------------------------------------------------------------
.. datasheet.rst  datasheet of the citron-rail regulator
.. ----------------------------------------------------------------------------

citron-rail: 1.2 V, 50 mA low-dropout regulator
===============================================

1. Description
--------------

citron-rail is a 1.2 V, 50 mA low-dropout regulator on SKY130 for the SRAM and clock domain of
an edge inference accelerator. It runs from VIN 1.62 to 1.98 V over -40 to 85 C, uses 1.8 V
devices only, and is stabilised by a 1 uF off-chip capacitor, which sets the dominant pole at
every load.

The pass gate is driven by a low-impedance transient-current enhanced (LTE) buffer. The buffer
is a source follower (M13, lvt, its n-well on the amplifier output) with a mirror load (M12) and
a shunt device (M15), whose gates are driven from M13's drain (N2) through two RC couplings
(Cc1 with Rc1, Cc2 with Rc2). The couplings close a current-shunt loop around the follower, so
the gate node's impedance is low and its slew is boosted at a fixed quiescent current. The gate
pole therefore stays well above the loop's crossover.

At the fast hot corner with little load the pass device leaks more than the divider draws, and
the amplifier output ea climbs to its ceiling. A ceiling clamp then takes over: it compares ea
with a level held a fixed voltage under VIN, and once ea passes it, the clamp sinks the leakage
from the output and pulls the gate up. The same pull-up removes a false state in which M13 is
off and the gate is held low. At the typical corner the clamp is off at every load and draws
only its 2 uA bias.

An active-high input ``en`` turns the regulator on and off. While it is low the bias current
is cut at its pin, every mirror is off, the pass gate and the amplifier output are held at
VIN, the soft start is emptied and the output is discharged. When it rises the regulator
starts through its soft start. A current limit copies the pass current with one finger beside
the pass device and, once the copy passes its set point, lifts the amplifier output so that
the buffer raises the gate. It holds the current into a short between 75 and 200 mA.

The regulator contains the nine blocks shown below. The error amplifier compares the divided
output (fb) with the soft-started reference (target) and drives the buffer input (ea).

::

   VREF ---> soft_start --target--> error_amp --ea--> lte_buffer --gate--> pass_device --+--> VOUT
                                      ^    ^             ^                               |
   IBIAS --> bias_mirrors ----vbp-----+    |             |                               |
                  |                        |             |                               |
                  +-------ibp, ibn---------|-------------+                               |
                                           |                                             |
                                           +---fb--- divider <--- VSENSE <---------------+
                                                                  (joined at the load)
   ea --> ceiling_clamp --> gate (pull-up) and VOUT (shunt to vss), biased from bias_mirrors ibf
   gate, VOUT --> current_limit --> ea (pull-up above the set point), biased from vbp
   EN --> enable --> IBIAS switch, vbp, ea and gate to VIN, VOUT discharge, soft start reset

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Simulated as
   * - ``error_amp``
     - current-mirror OTA, pfet_01v8_lvt input pair in common centroid, 15.8 uA tail, output damper
     - extracted layout
   * - ``lte_buffer``
     - M13 follower (W 200), M11 (four strings of two fingers) with M12 (23 fingers), M14 (two
       strings of two) with M15 (11 fingers), Cc1 Rc1 Cc2 Rc2, R3 23.4 kOhm
     - extracted layout
   * - ``bias_mirrors``
     - cascode mirrors from the 2 uA bias current
     - extracted layout
   * - ``pass_device``
     - pfet_01v8, 51 segments of 600 um at L 0.15 um (30.6 mm)
     - schematic, with the gate fringe of one extracted segment
   * - ``divider``
     - res_high_po units, 121 over 120, with about 2 pF across the upper string
     - schematic
   * - ``ceiling_clamp``
     - NMOS pair against a level under VIN, gate pull-up, 2 mm output shunt
     - schematic
   * - ``soft_start``
     - RC filter on the reference (tau near 15 us) with a discharge switch held from the reference
       and a second one driven while disabled
     - schematic
   * - ``enable``
     - Schmitt input on ``en``, transmission gate on ``ibias``, pull-ups on ``vbp``, ``ea`` and the
       gate, output discharge device
     - schematic
   * - ``current_limit``
     - W 10 sense finger with a 300 Ohm source resistor, comparison pair against a matched
       resistor, integrator, PMOS pull-up onto ``ea``
     - schematic

The key specifications are listed below. Each figure is the worst over the corners, loads
and ESR values that its row names, from the sign-off run at commit 4d5fb05 with the error
amplifier, the LTE buffer and the bias mirrors extracted (section 4). The dropout comes from
``make application`` (section 8).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst figure
     - Where
     - Limit
   * - Output voltage, 0 to 50 mA, mean less and plus 3 sigma
     - 1.1698 to 1.2308 V
     - ss_cold at 1.62 V, ff_hot at 1.98 V
     - 1.164 to 1.236 V
   * - Undershoot, 0 to 50 mA in 100 ns
     - 34.0 mV
     - tt, ESR 0
     - at most 40 mV
   * - Overshoot, 50 to 0 mA in 100 ns
     - 18.8 mV
     - ff_hot, ESR 0
     - at most 40 mV
   * - Phase margin, 0 to 50 mA
     - 55.7 deg
     - ss_cold, 50 mA, ESR 0
     - at least 45 deg
   * - Supply rejection at 10 kHz, 50 mA
     - 38.3 dB
     - ss_cold
     - at least 35 dB
   * - Quiescent current
     - 84.4 uA
     - tt, 50 mA
     - at most 90 uA at tt
   * - Start-up time and peak
     - 63.2 us, 1.215 V
     - ss_cold, ff_hot
     - at most 100 us, 1.26 V
   * - Output noise, 10 Hz to 100 kHz
     - 59.3 uVrms
     - tt, 50 mA
     - at most 80 uVrms (stretch goal)
   * - Start-up time and peak from ``en``, 0 and 50 mA
     - 73.6 us, 1.218 V
     - ss_cold 50 mA, ff_hot no load
     - at most 100 us, 1.26 V
   * - Output current into a short
     - 128 to 166 mA
     - ff_hot at 1.98 V, ff_cold at 1.62 V
     - 75 to 200 mA
   * - Limiter trip, output in regulation
     - 1.90 times 50 mA
     - ff_hot at 1.98 V
     - at least 1.3 times
   * - Shutdown current, ``en`` low
     - 3.57 uA at tt, 1.52 mA at ff_hot
     - tt
     - at most 1 uA at tt (not met)
   * - Dropout at 50 mA, output 1 % low
     - 324 mV
     - ss_cold (VIN 1.497 V)
     - none specified

2. Pins
-------

The ports of the top cell ``citron_ldo`` are listed below, in the order of its port list
(``vin vout vsense vref ibias en vss``). ``en`` and the current limit come with the enable and
current-limit blocks (*citron-rail enable and current limit*).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Range
   * - ``vin``
     - supply
     - input supply
     - 1.62 to 1.98 V, with the dropout of section 8 under 1.62 V
   * - ``vout``
     - output
     - regulated output to the off-chip capacitor and the load, current-limited
     - 1.2 V, 0 to 50 mA, 128 to 166 mA into a short, capacitor as in section 8.6
   * - ``vsense``
     - input
     - top of the feedback divider, joined to ``vout`` at the load
     - as ``vout``, about 7.4 uA into the divider at tt
   * - ``vref``
     - input
     - reference
     - 0.6 V, source resistance up to 100 kOhm (section 8)
   * - ``ibias``
     - input
     - bias current, sunk to ``vss``, present before ``en`` rises; open while ``en`` is low
     - 2 uA, 1.6 to 2.4 uA (section 8)
   * - ``en``
     - input
     - enable, active high, VIN level, Schmitt input with no internal pull
     - 0 to VIN, rising threshold 0.58 to 0.63 VIN, falling 0.30 to 0.38 VIN (section 8.7)
   * - ``vss``
     - ground
     - ground, and the return of every quiescent current
     - 0 V

3. Operating conditions
-----------------------

The regulator is specified under the conditions below. The five sign-off corners combine the
process corner, supply and temperature as listed in the second table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Input supply VIN
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Load current
     - 0
     -
     - 50
     - mA
   * - Output capacitor
     -
     - 1
     -
     - uF
   * - Capacitor ESR
     - 0
     -
     - 10
     - mOhm
   * - Capacitor ESL
     -
     - 1
     -
     - nH
   * - Bias current IBIAS
     -
     - 2
     -
     - uA
   * - Reference VREF
     -
     - 0.6
     -
     - V

The corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VIN
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low

4. Electrical characteristics
-----------------------------

Every figure in this section comes from the sign-off run ``signoff run
signoff/citron_rail.toml`` made by ``.ci/run`` on a fresh clone at commit 4d5fb05. In that run
the error amplifier, the LTE buffer and the bias mirrors are simulated from their extracted
layouts (capacitance only), and the pass device, divider, soft start, ceiling clamp, enable
block, current limit and top level from their schematics. The pass device's schematic carries the gate fringe taken from
one extracted segment (*Pass gate fringe*). This is written "extracted" below. Each entry is
the row's own figure at one corner, already the worst over the loads, ESR values and supplies
that the row lists. Min and Max are taken over the five corners from the figures that the run
recorded at each corner, and Typ is the figure at tt. The Limit column gives the
specification's limit.

The rows of the specification are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Settled output error, abs(VOUT - 1.2 V)
     - load step run, at 0 and 50 mA, ESR 0 and 10 mOhm
     - 7.8
     - 12.1
     - 17.8
     - at most 36
     - mV
     - extracted
   * - Undershoot
     - 0 to 50 mA in 100 ns, ESR 0 and 10 mOhm
     - 26.0
     - 34.0
     - 34.0
     - at most 40
     - mV
     - extracted
   * - Overshoot
     - 50 to 0 mA in 100 ns, ESR 0 and 10 mOhm
     - 12.4
     - 15.7
     - 18.8
     - at most 40
     - mV
     - extracted
   * - Phase margin
     - Tian injection, least over 0, 0.1, 1, 10 and 50 mA, ESR 0 and 10 mOhm
     - 55.7
     - 64.2
     - 65.9
     - at least 45
     - deg
     - extracted
   * - Start-up time
     - VIN 0 to its corner value in 10 us, 1.2 kOhm load, from VIN at 1.62 V to VOUT within 3 %
     - 35.7
     - 48.1
     - 63.2
     - at most 100
     - us
     - extracted
   * - Start-up peak
     - as above, from every node at 0 V and from a settled reference
     - 1.191
     - 1.201
     - 1.215
     - at most 1.26
     - V
     - extracted
   * - Quiescent current, no load
     - tt only, from a transient, IBIAS included
     -
     - 81.8
     -
     - at most 90
     - uA
     - extracted
   * - Quiescent current, 50 mA
     - tt only, from a transient, IBIAS included
     -
     - 84.4
     -
     - at most 90
     - uA
     - extracted
   * - Lowest output over 0 to 50 mA
     - mean less 3 sigma of 30 mismatch samples, VIN 1.62 and 1.98 V
     - 1.1698
     - 1.1774
     - 1.1837
     - at least 1.164
     - V
     - extracted
   * - Highest output over 0 to 50 mA
     - mean plus 3 sigma of 30 mismatch samples, VIN 1.62 and 1.98 V
     - 1.2146
     - 1.2260
     - 1.2308
     - at most 1.236
     - V
     - extracted
   * - Supply rejection
     - 10 kHz, 50 mA
     - 38.3
     - 49.9
     - 51.2
     - at least 35
     - dB
     - extracted
   * - LTE buffer output impedance over the plain follower's
     - 1 MHz, equal current, 1 and 50 mA, tt only
     - 
     - 0.228
     - 
     - at most 0.25
     - 
     - extracted
   * - Model undershoot against the transistors
     - ESR 0, magnitude of the difference
     - 4.1
     - 8.1
     - 13.3
     - at most 20
     - %
     - model against extracted
   * - Output noise (stretch goal)
     - 10 Hz to 100 kHz, 50 mA, tt only, from .noise
     - 
     - 59.3
     - 
     - at most 80
     - uVrms
     - extracted

With no load, which the ``zout`` testbench does not run, the extracted buffer's output
impedance ratio is over 0.25; the specification holds this row on the schematic.

The output noise counts no noise of the reference source itself. The sign-off extraction
counts the MIM devices' plate-to-plate capacitance twice (*MIM plate-to-plate capacitance
counted twice*). Without that share the least phase margin is 55.90 deg (ss_cold, 50 mA,
ESR 0, over every corner, load and ESR value) and the largest undershoot 33.73 mV (tt, ESR 0,
over every corner and ESR value), against 56.02 deg and 33.96 mV on the sign-off extraction,
from ``signoff sim`` runs of ``loop`` and ``load_step`` on the plain netlists at commit
574574a.

The project holds further rows of its own in the same run, listed below. Three more hold room
under the locked rows: the undershoot at most 36 mV, the phase margin at least 48 deg at
every corner, load and ESR value, and the buffer's output impedance ratio at most 0.23 at 1 and
50 mA. All three are met with the figures of the table above.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Phase margin of the LTE buffer's own loop
     - probed between N2 and the coupling plates, least over 0 to 50 mA
     - 63.4
     - 65.1
     - 67.9
     - at least 50
     - deg
     - extracted
   * - M12 and the clamp pull-up less M15 with M13 off
     - gate swept to 0.1 V under VIN, mean less 3 sigma of 30 samples, VIN 1.62 and 1.98 V
     - 7.19
     - 7.81
     - 8.05
     - at least 0
     - uA
     - extracted
   * - Output error after a start from the false state
     - gate low, ``ea`` and VOUT at VIN, 1.2 kOhm load, 1.5 ms, VIN 1.62 and 1.98 V, every one of 30 samples
     - 0.008
     - 0.012
     - 0.013
     - at most 5
     - mV
     - extracted
   * - Ceiling clamp's trip window
     - the lesser of the trip under the ceiling and over the no-load ea, mean less 3 sigma of 30 samples, VIN 1.62 and 1.98 V
     - 13.9
     - 46.0
     - 69.9
     - at least 0
     - mV
     - extracted
   * - Ceiling clamp's pull-up and shunt current
     - 0 to 50 mA, tt only, VIN 1.62 and 1.98 V
     - 
     - 0.27
     - 
     - at most 1
     - uA
     - extracted
   * - Ceiling clamp's shunt current, no load
     - ff_hot only, VIN 1.98 V
     -
     -
     - 1559
     - at least 30
     - uA
     - extracted
   * - Phase margin with the ceiling clamp active
     - ff_hot only, 0, 0.1 and 1.4 mA, ESR 0 and 10 mOhm, VIN 1.62 and 1.98 V
     - 74.8
     -
     -
     - at least 48
     - deg
     - extracted

The enable input and the current limit are held by the project rows below, in the same run.
The shutdown current is printed at every corner and judged at tt alone, where it is not met
(section 10).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Shutdown current
     - ``en`` low, output held at 0 V, from VIN and through the bias pin
     - 0.001319
     - 3.567
     - 1524
     - at most 1 at tt (not met)
     - uA
     - extracted
   * - Open output with ``en`` low
     - no load, the discharge device against the pass device's leakage
     - 3.8e-05
     - 0.12
     - 53
     - at most 100
     - mV
     - extracted
   * - Start-up time from ``en``
     - VIN present, no load and 50 mA, from ``en`` at half of VIN to VOUT within 3 %
     - 43.0
     - 56.5
     - 73.6
     - at most 100
     - us
     - extracted
   * - Start-up peak from ``en``
     - as above
     - 1.196
     - 1.208
     - 1.218
     - at most 1.26
     - V
     - extracted
   * - Restart after a toggle of ``en``
     - ``en`` low for 2 us at 50 mA, from ``en`` back at half of VIN to VOUT within 3 %
     - 43.1
     - 56.6
     - 73.8
     - at most 100
     - us
     - extracted
   * - Peak after the toggle
     - as above
     - 1.184
     - 1.193
     - 1.201
     - at most 1.26
     - V
     - extracted
   * - Output current into a short
     - 10 mOhm, least and largest over its settled last 10 us, VIN 1.62 and 1.98 V
     - 128.1
     - 136.7
     - 166.1
     - 75 to 200
     - mA
     - extracted
   * - Output peak after the short is removed
     - no load, VIN 1.62 and 1.98 V
     - 1.204
     - 1.211
     - 1.220
     - at most 1.26
     - V
     - extracted
   * - Limiter trip over the rated 50 mA
     - load at which ``vc`` crosses 0.3 V in a DC sweep, VIN 1.62 and 1.98 V
     - 1.90
     - 2.11
     - 2.29
     - at least 1.3
     - 
     - extracted

5. Typical performance curves
-----------------------------

The curves below are generated files. ``make plots`` runs ``scripts/plots.py``, which starts
each run named below, reads the curve that the testbench writes into its run folder, and
redraws the PNG in ``doc/``. Every run uses mean devices (``--samples 0``) with the error
amplifier, LTE buffer and bias mirrors extracted, and every command is run from the project's
root with ``-j 1 --out build/plots/BENCH.CORNER``. The curves below were redrawn at commit
6d3caef, on the circuit of commit 574574a, and each carries its corner, load and capacitor
over its plot.

The output on the 0 to 50 mA load step and back, at tt and at ff_hot with ESR 0, is shown
below (``signoff sim signoff/citron_rail.toml load_step --corner tt --at esr=0 --samples 0``,
and the same at ``--corner ff_hot``).

.. image:: curve_load_step.png

The loop gain at no load and at 50 mA, tt and ESR 0, is shown below, computed from Tian's two
runs by the project's loop measurement (``signoff sim signoff/citron_rail.toml loop --corner tt
--at iload=0,0.05 --at esr=0 --samples 0``), which also gives the margins in the legend. The
notch near 5 MHz is the capacitor's series resonance.

.. image:: curve_loop_gain.png

The supply rejection at 50 mA, at tt and at ss_cold, is shown below (``signoff sim
signoff/citron_rail.toml psr --corner tt --at iload=0.05 --samples 0``, and the same at
``--corner ss_cold``).

.. image:: curve_psr.png

The output noise density at 50 mA and tt is shown below (``signoff sim signoff/citron_rail.toml
noise --corner tt --at iload=0.05 --samples 0``).

.. image:: curve_noise.png

VIN and VOUT at start-up at tt, from every node at 0 V and from a settled reference with VIN at
0 V, are shown below (``signoff sim signoff/citron_rail.toml startup --corner tt --samples
0``).

.. image:: curve_startup.png

The output against the load current at each corner, on the corner's own supply, is shown below
(``signoff sim signoff/citron_rail.toml dc --corner CORNER --samples 0`` for each of the five
corners).

.. image:: curve_load_regulation.png

The model's output on the 0 to 50 mA step against the transistors', at tt and ff_hot with
ESR 0, is shown below (``signoff sim signoff/citron_rail.toml model --corner tt --at esr=0
--samples 0``, and the same at ``--corner ff_hot``; section 6).

.. image:: curve_model_step.png

6. Model and its agreement
--------------------------

The regulator has a model of its loop, its load step, its noise and its output errors
(``citron/model.py``), whose parameters come from block runs at the same corner. The command
testbench ``model`` (``citron/model_bench.py``) runs the blocks through the corner's models and
netlists, with the three drawn blocks extracted, fits the model, runs the whole regulator on the
same 0 to 50 mA step, and prints the model's figures beside the transistors'. The row
``model_undershoot_error`` holds the two undershoots within 20 % of each other at every corner
with ESR 0.

The model takes the divider's ratio as one number from its lowest AC frequency, so it leaves
out the speed-up capacitor across the divider's upper string and the lift in loop gain that it
gives near crossover. Its undershoot therefore reads high, by up to about 13 % at ss_cold, and
its phase margin low. It also leaves out the ceiling clamp, which acts at ff_hot with no load
and draws a little at ss_hot with no load.

The block runs are listed below. They are plain decks in ``benches/model/``.

.. list-table::
   :header-rows: 1

   * - Run
     - Content
     - Gives
   * - ``blocks``
     - the regulator at 0, 0.1, 1, 10 and 50 mA, its sense line closed for DC by 1 GH and
       opened for AC by 1 F, AC driven at the sense line, into ``ea`` and into the gate, and
       on VIN
     - operating points, divider ratio, gm and its mirror pole, ``ea`` node impedance, buffer
       gain and gate pole, supply feed-through with the loop open
   * - ``pass``
     - pass device alone, gate swept at VOUT 1.18, 1.2 and 1.22 V
     - drain current against gate voltage, gm and output resistance
   * - ``rate``
     - the amplifier's input steered fully by a 0.2 V step, and the buffer on the pass gate
       driven 0.6 V down in 10 ns
     - the amplifier's output rate and the buffer's slew
   * - ``noise``
     - ``.noise`` at the gate with the loop open, 50 mA
     - the amplifier's and buffer's noise at the gate
   * - ``mismatch``
     - amplifier at balance on its next stage, and the divider, 30 fixed seeds and the mean
     - offset, gain and divider ratio of each sample
   * - ``step``
     - the whole regulator, 0 to 50 mA in 100 ns, 16 us
     - the transistors' undershoot

The loop gain is taken as the product of the stages, with s the Laplace variable:

::

   T(s)   = beta * gm / (1 + s/wm) * Zea(s) * Ab / (1 + s/wg) * gmp * Zo(s)
   Zea(s) = 1 / (1/ro + s c1 + 1/(rd + 1/(s cd)))
   Zo(s)  = r || (ESR + s L + 1/(s C))

Here beta is the divider ratio, gm the amplifier's transconductance with its NMOS mirror pole
wm, ro and c1 its output resistance and node capacitance, rd and cd the output damper, Ab and
wg the buffer's gain and the gate pole, gmp the pass device's transconductance, and r the pass
device's output resistance with the divider. The amplifier pole f2 and the damper's zero come
from Zea, and the ESR zero from Zo. The damper adds a pole and a zero, and the mirror pole one
more pole, to the output pole, amplifier pole, gate pole and ESR zero that set the loop's
shape. Without the mirror pole the model put the margin at 50 mA and tt 5.6 deg above Tian's.
gm, ro, c1 and the damper are fitted to the measured ``ea`` impedance and
gain up to 3 MHz, and the gate pole to the buffer's response from 0.1 to 10 MHz.

The load step is solved in time from the no-load point. The amplifier's output current is
isat tanh(gm e / isat), where isat is the rate run's slope times c1 and e is fb less the fb
move that the present ``ea`` level needs. That move is the integral of 1 / (gm ro) over
``ea``, with gm, ro and c1 interpolated between the five loads, because the amplifier's gain
changes by several dB over the swing (Model undershoot far off at ff_hot). The gate follows
``ea`` through the gate pole at no more than the buffer's slew, the pass device carries its
measured current at the gate voltage, and the capacitor with its ESR and ESL takes the
difference from the load. The output noise is the gate noise of the open loop carried to the
output and closed by T, and the supply rejection is the open loop's supply feed-through closed
by T. The output band counts the systematic offset, the load regulation from the gate move
and the loop's DC gain, the line regulation over VIN 1.62 to 1.98 V, and 3 sigma of the 30
samples' amplifier offset and divider ratio.

The model's undershoot and the transistors' are compared below at each corner, with ESR 0,
from the model testbench's runs in the sign-off run at commit 574574a (the same runs as
``signoff sim signoff/citron_rail.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
esr=0``). The model and the transistors agree within 13.3 %, against the limit of 20 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Difference (%)
   * - tt
     - 36.73
     - 33.96
     - 8.1
   * - ss_cold
     - 29.67
     - 26.20
     - 13.3
   * - ss_hot
     - 36.67
     - 33.22
     - 10.4
   * - ff_cold
     - 28.35
     - 26.53
     - 6.9
   * - ff_hot
     - 27.02
     - 25.98
     - 4.0

The model's other figures are compared below with the transistor runs of the sign-off at the
same corner. The margin is that at 50 mA and ESR 0, and the model's lies 7.1 to 15.5 deg
under Tian's. The supply rejection and the noise are at 50 mA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Phase margin at 50 mA (deg)
     - model
     - 51.9
     - 48.9
     - 51.2
     - 51.8
     - 52.8
   * - 
     - transistors, Tian injection
     - 64.7
     - 56.0
     - 60.9
     - 66.4
     - 68.2
   * - Crossover at 50 mA (MHz)
     - model
     - 1.27
     - 1.41
     - 1.13
     - 1.52
     - 0.99
   * - Supply rejection at 10 kHz (dB)
     - model
     - 50.1
     - 38.3
     - 51.4
     - 46.5
     - 47.5
   * - 
     - transistors
     - 49.9
     - 38.2
     - 51.2
     - 46.5
     - 47.4
   * - Output noise, 10 Hz to 100 kHz (uVrms)
     - model
     - 60.9
     - 53.3
     - 64.3
     - 55.1
     - 66.8
   * -
     - transistors, ``.noise``
     - 59.3
     -
     -
     -
     -
   * - Load regulation, 0 to 50 mA (mV)
     - model
     - -19.5
     - -16.0
     - -19.0
     - -14.7
     - -17.5
   * - 
     - transistors, operating points
     - -19.3
     - -16.0
     - -18.9
     - -14.8
     - -17.3
   * - Lowest output, 3 sigma (V)
     - model
     - 1.174
     - 1.169
     - 1.175
     - 1.174
     - 1.161
   * - 
     - transistors, ``dc`` with 30 samples
     - 1.1774
     - 1.1698
     - 1.1792
     - 1.1750
     - 1.1837
   * - Highest output, 3 sigma (V)
     - model
     - 1.227
     - 1.215
     - 1.229
     - 1.221
     - 1.229
   * - 
     - transistors, ``dc`` with 30 samples
     - 1.2260
     - 1.2146
     - 1.2258
     - 1.2195
     - 1.2308

The model's amplifier and stage poles at each corner are listed below, at no load and at
50 mA. The output pole moves with the load from a few hertz to several kilohertz, and every
other pole stays above the crossover.

.. list-table::
   :header-rows: 1

   * - Pole (no load / 50 mA)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Amplifier, f2 (kHz)
     - 127 / 111
     - 102 / 122
     - 108 / 87
     - 144 / 149
     - 259 / 128
   * - ``ea`` node (MHz)
     - 5.0 / 4.2
     - 4.4 / 3.3
     - 4.5 / 3.4
     - 5.6 / 5.3
     - 11.5 / 4.6
   * - NMOS mirror (MHz)
     - 8.0 / 8.0
     - 9.2 / 9.0
     - 7.1 / 7.0
     - 9.4 / 9.3
     - 7.3 / 7.2
   * - Gate (MHz)
     - 14.5 / 14.3
     - 27.4 / 18.2
     - 12.9 / 12.3
     - 18.9 / 17.5
     - 10.1 / 9.7
   * - Output (Hz)
     - 4.0 / 14741
     - 2.8 / 13130
     - 7.1 / 9430
     - 6.0 / 26288
     - 598.4 / 17723

The planted fault ``fault_tail_cut`` (the six tail units at W 2.5 in place of W 10) moves the
model with the circuit. At tt it takes f2 from 106 to 56 kHz at no load and from 105 to 54 kHz
at 50 mA, and the model's margin at 50 mA from 45.4 to 43.8 deg, while its undershoot stays
within 0.4 % of the transistors' (55.19 against 55.42 mV), from ``signoff sim
signoff/citron_rail.toml model --corner tt --at esr=0`` on a copy with the patch applied at
commit 357789f, before the pass device, the divider's speed-up capacitor and the ceiling clamp
changed.

7. Application information
--------------------------

**Output capacitor.** The regulator needs 1 uF at ``vout`` with an ESR of 0 to 10 mOhm and an
ESL near 1 nH. The capacitor sets the dominant pole, and the least phase margin is found at
50 mA with ESR 0, where no ESR zero helps. Above its series resonance near 5 MHz the capacitor
is inductive, and the loop gain flattens there (section 5). The range of capacitance, ESR and
ESL over which the phase margin stays at 45 deg or more is given in section 8.6.

**Sense line.** ``vsense`` is the top of the divider and must be joined to ``vout`` at the load,
so that the drop in the output line is regulated out. Every testbench joins them at the
capacitor.

**Bias current.** ``ibias`` takes a 2 uA current, which the testbenches draw from VIN, and
returns it to ``vss``. The bias mirrors copy it to the amplifier and the buffer, so every current in the
regulator scales with it. It is counted in the quiescent current. The bias block alone holds
its output current at 2.001 to 2.007 uA over its corners. The regulator works from 1.6 to
2.4 uA, and the quiescent current scales with it (section 8.4). The bias current must be
present before ``en`` rises, because without it nothing holds the pass gate up and the output
rises to VIN (section 8.3). With ``en`` tied to VIN it must therefore arrive with VIN. While
``en`` is low the ``ibias`` pin is open, so a bias source with compliance to VIN stops.

**Reference.** ``vref`` takes 0.6 V. The testbenches drive it through 1 kOhm, and a source
resistance up to 100 kOhm leaves the output unchanged and delays the start by 3.3 us at tt
(section 8.4). The soft start
filters it with a time constant near 15 us, so noise of the reference source above about 10 kHz
is attenuated, and noise below that reaches the output multiplied by about 2. The reference
also supplies the soft start's hold inverter, which loads it only while VIN is low.

**Start-up.** With VIN rising from 0 to its final value in 10 us into a 1.2 kOhm load, the
output follows the filtered reference and settles within 3 % of 1.2 V in 36 to 63 us after VIN
passes 1.62 V, with a peak of at most 1.215 V (sign-off run at commit 574574a). The soft
start's capacitor is held discharged while VIN is low by a switch whose gate is fed from the
reference, so the start is the same when the reference is present before VIN. Into a 24 Ohm
load (50 mA at 1.2 V) the output settles in 38.0 to 65.4 us (section 8.3).

**Light load at the fast hot corner.** At ff_hot with no load the 30.6 mm pass device leaks
more than the divider draws (0.97 mA at 1.98 V with ``ea`` at the amplifier's ceiling, against
8.3 uA), and the ceiling clamp holds the output. It then draws 1.56 mA from the output through
its shunt at 1.98 V, beside 0.9 uA of pull-up and its 2 uA sink (``signoff sim
signoff/citron_rail.toml clamp --corner ff_hot --at vdd=1.98 --at loads=1 --samples 0``), and
the no-load output stays at or under 1.2308 V at mean plus 3 sigma. The shunt current falls as
the load takes the leakage, to 1.0 mA at 1 mA of load, and the detector is mid-swing near
1.4 mA. At tt the clamp is off at every load, its pull-up and shunt together under 0.3 uA, so
the quiescent current holds only its sink. After the 50 to 0 mA step the output is back within
5 mV of its no-load level 0.77 us after the edge at ff_hot, 3.1 to 6.3 us at ss_hot, ff_cold
and ss_cold, and 26 us at tt, all with ESR 0 (``load_step``, sign-off run at commit 574574a).

**Enable.** ``en`` is an active-high Schmitt input at VIN level with no internal pull, so it
must be driven or tied. Its rising threshold lies near 0.59 times VIN and its falling threshold
near 0.36 times VIN (section 8.7). While it is low the bias pin is open, every mirror is off,
the pass gate and ``ea`` are held at VIN, the soft start is emptied, the current limit is
reset, and MDS (W 24, L 0.18) discharges the output. The current from VIN is then the pass
device's leakage with its gate at VIN: 3.57 uA at tt, 1.52 mA at ff_hot
(section 4, sign-off run). The shutdown row's 1 uA at tt is not met (section 10). With the
output open and no load, MDS holds it at 53 mV at ff_hot. When ``en`` rises with VIN present
the output starts through the soft start, as at power-up, in 73.6 us at most with a peak of
at most 1.218 V. A low pulse of 2 us at 50 mA empties the soft start, so the output falls under
its load until it meets the rising reference (to 0.545 V at ss_hot at the lowest) and then follows it up.

**Current limit.** Four fingers of the pass device's own width and length (W 40, 1/765 of it)
copy the pass current into the load, and their source drop across 75 Ohm is compared with 1 uA
in a matched resistor. Above the set point the limiter lifts ``ea``, and the buffer raises the
gate. Into a short the current settles between 128 mA and 166 mA over the corners and
both supplies, and with the output in regulation the limiter trips at no less than 1.90
times the rated 50 mA (section 4). In the first microseconds of a short the output capacitor
empties into it, and the pass current overshoots until the limiter's integrator catches it;
the short's current stays under 200 mA after at most 7.4 us (ss_cold, 1.62 V) (testbench ``short``). When the
short is removed the output returns to 3 % of 1.2 V within 18.8 us with a peak of at most
1.220 V. The limiter draws about 1.9 uA from ``vss`` at every load. The set point moves with
mismatch: ten samples at tt and 1.98 V gave 112 to 171 mA into a short and a trip ratio of 1.60
to 2.74 (``signoff sim signoff/citron_rail.toml short --corner tt --at vdd=1.98 --samples 10``,
schematic of the limiter on the extracted core), so at 3 sigma the trip ratio would fall under
1.3 while the limiter stays off at 50 mA. A short held for long dissipates VIN times the
limit in the pass device, up to 0.29 W (ss_cold at 1.98 V).

8. Application limits
---------------------

The limits in this section come from ``make application`` and ``make cap-range``, which run
each testbench below with ``signoff sim signoff/citron_rail.toml BENCH ... --samples 0 -j 2``
into ``build/application/`` and ``build/cap_range/``, and gather the tables with
``scripts/application_tables.py``. The runs were made on the circuit of commit 4d5fb05 (the
working tree passed from commit 29507ea to 4d5fb05 during the run, which moved two testbench
defaults and changed no cell), with the line transient run again at commit ec08019, where its
testbench ties ``en`` to VIN. Every run simulates mean devices with the error amplifier, the LTE buffer and the bias
mirrors from their extracted layouts (capacitance only) and the other blocks, the enable block
and the current limit among them, from their schematics. No limit of the specification
applies to the figures of sections 8.1 to 8.3, and the rows of section 4 apply to sections 8.4
and 8.5 only where they name the same conditions.

8.1 Dropout
~~~~~~~~~~~

VIN is swept down from the corner's own supply to 1.0 V in 5 mV steps at 50 mA (``dropout
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=0.05``). The output is compared with its
own level at the corner's VIN, so the figures leave out the line regulation. VIN is taken at
the pin, after the testbench's 0.1 Ohm supply resistance, and the dropout is VIN less the
output at the point where the output is 1 % or 3 % low. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - VOUT (V)
     - VIN at -1 % (V)
     - Dropout at -1 % (mV)
     - VIN at -3 % (V)
     - Dropout at -3 % (mV)
   * - tt
     - 1.795
     - 1.1928
     - 1.238
     - 57
     - 1.213
     - 56
   * - ss_cold
     - 1.615
     - 1.1842
     - 1.497
     - 324
     - 1.473
     - 324
   * - ss_hot
     - 1.615
     - 1.1935
     - 1.226
     - 44
     - 1.202
     - 44
   * - ff_cold
     - 1.975
     - 1.1922
     - 1.307
     - 127
     - 1.275
     - 119
   * - ff_hot
     - 1.975
     - 1.2006
     - 1.217
     - 28
     - 1.183
     - 18

The dropout is largest at ss_cold, where the output falls 1 % low with VIN at 1.497 V, so VIN
must stay at or above about 1.50 V at 50 mA there. At the other corners the output holds
within 1 % down to VIN 1.22 to 1.31 V.

8.2 Line transient
~~~~~~~~~~~~~~~~~~

VIN steps from 1.62 to 1.98 V and back in 1 us edges at every corner, in place of the corner's
own supply, with each level held 1 ms (``line_transient --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at iload=0,0.05``). The rise is the highest output after the upward edge less the settled
output before it, and the fall is the settled output before the downward edge less the lowest
output after it. The settled change is the output at 1.98 V less that at 1.62 V. The results
are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (mA)
     - Rise (mV)
     - Fall (mV)
     - Settled change (mV)
   * - tt
     - 0
     - 2.45
     - 2.33
     - 2.45
   * - tt
     - 50
     - 9.76
     - 9.12
     - 2.24
   * - ss_cold
     - 0
     - 1.55
     - 1.50
     - 1.55
   * - ss_cold
     - 50
     - 9.08
     - 7.76
     - 2.86
   * - ss_hot
     - 0
     - 0.59
     - 1.39
     - 0.59
   * - ss_hot
     - 50
     - 9.52
     - 8.90
     - 1.73
   * - ff_cold
     - 0
     - 2.65
     - 2.60
     - 2.65
   * - ff_cold
     - 50
     - 9.70
     - 8.88
     - 3.05
   * - ff_hot
     - 0
     - 4.17
     - 4.17
     - 4.17
   * - ff_hot
     - 50
     - 11.12
     - 10.73
     - 2.81

The largest excursion is 11.1 mV at ff_hot and 50 mA. With no load the output is pulled down
by the divider alone, so it moves to its new level over several hundred microseconds with no
overshoot beyond the settled change, except for 0.8 mV at ss_hot.

8.3 Start-up
~~~~~~~~~~~~

VIN ramps from 0 to the corner's supply in 10 us, as in the start-up row, into 24 Ohm (50 mA at
1.2 V) and into 1.2 kOhm. The reference and the bias current either arrive with VIN or start
60 us after the ramp starts, 50 us after VIN has arrived (``startup_app --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at startup_load=24,1200 --at source_delay=0,60e-6``). The
settle time runs from VIN at 1.62 V, or from the late sources, to the output within 3 % of
1.2 V for good. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (Ohm)
     - Reference and bias
     - Settle (us)
     - Peak (V)
     - Peak before them (V)
   * - tt
     - 24
     - with VIN
     - 50.9
     - 1.193
     - -
   * - tt
     - 24
     - 50 us after VIN
     - 57.0
     - 1.784
     - 1.784
   * - tt
     - 1200
     - with VIN
     - 48.1
     - 1.201
     - -
   * - tt
     - 1200
     - 50 us after VIN
     - 46.2
     - 1.800
     - 1.800
   * - ss_cold
     - 24
     - with VIN
     - 65.2
     - 1.184
     - -
   * - ss_cold
     - 24
     - 50 us after VIN
     - 74.1
     - 1.598
     - 1.598
   * - ss_cold
     - 1200
     - with VIN
     - 60.5
     - 1.191
     - -
   * - ss_cold
     - 1200
     - 50 us after VIN
     - 69.7
     - 1.620
     - 1.620
   * - ss_hot
     - 24
     - with VIN
     - 65.4
     - 1.193
     - -
   * - ss_hot
     - 24
     - 50 us after VIN
     - 72.1
     - 1.603
     - 1.603
   * - ss_hot
     - 1200
     - with VIN
     - 61.2
     - 1.202
     - -
   * - ss_hot
     - 1200
     - 50 us after VIN
     - 68.0
     - 1.620
     - 1.620
   * - ff_cold
     - 24
     - with VIN
     - 38.0
     - 1.192
     - -
   * - ff_cold
     - 24
     - 50 us after VIN
     - 43.6
     - 1.964
     - 1.964
   * - ff_cold
     - 1200
     - with VIN
     - 36.3
     - 1.198
     - -
   * - ff_cold
     - 1200
     - 50 us after VIN
     - 69.4
     - 1.980
     - 1.980
   * - ff_hot
     - 24
     - with VIN
     - 38.0
     - 1.201
     - -
   * - ff_hot
     - 24
     - 50 us after VIN
     - 43.5
     - 1.961
     - 1.961
   * - ff_hot
     - 1200
     - with VIN
     - 35.7
     - 1.215
     - -
   * - ff_hot
     - 1200
     - 50 us after VIN
     - 69.1
     - 1.980
     - 1.980

Into 50 mA the output settles in 38.0 to 65.4 us with no overshoot over its final level. When
the bias current arrives after VIN, the output rises with VIN to within 22 mV of it
(1.784 V at tt into 24 Ohm) and stays there until the bias current arrives. In a design run at
tt with the reference alone late, the output stayed under 35 mV, so the bias current alone is
the cause (*Output at VIN while the bias current is late*). The bias current must therefore be
present before ``en`` rises. With ``en`` held low until 5 us after the late sources (``--at
source_delay=60e-6 --at en_follows=1``), the output stays low until then and starts cleanly, as
listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Load (Ohm)
     - Peak before them (V)
     - Settle (us)
     - Peak (V)
   * - tt
     - 24
     - 0.007
     - 61.6
     - 1.193
   * - tt
     - 1200
     - 0.008
     - 58.9
     - 1.201
   * - ss_cold
     - 24
     - 0.000
     - 78.9
     - 1.184
   * - ss_cold
     - 1200
     - 0.000
     - 74.6
     - 1.191
   * - ss_hot
     - 24
     - 0.006
     - 76.7
     - 1.193
   * - ss_hot
     - 1200
     - 0.006
     - 72.7
     - 1.202
   * - ff_cold
     - 24
     - 0.012
     - 48.1
     - 1.192
   * - ff_cold
     - 1200
     - 0.012
     - 46.5
     - 1.198
   * - ff_hot
     - 24
     - 0.046
     - 48.1
     - 1.201
   * - ff_hot
     - 1200
     - 0.050
     - 45.6
     - 1.215

8.4 Bias current and reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulator's figures with the bias current at 1.6, 2.0 and 2.4 uA, at tt, are listed below
(``dc``, ``load_step --at esr=0``, ``loop --at iload=0.05 --at esr=0 --at vdd=1.8``, ``psr
--at iload=0.05`` and ``iq --at iload=0,0.05``, each with ``--corner tt --at
ibias_current=1.6e-6,2e-6,2.4e-6``). The bias current is the testbench parameter
``ibias_current``, 2 uA by default.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.6 uA
     - 2.0 uA
     - 2.4 uA
   * - Output, no load (V)
     - 1.2123
     - 1.2121
     - 1.2119
   * - Output, 50 mA (V)
     - 1.1923
     - 1.1928
     - 1.1931
   * - Undershoot, ESR 0 (mV)
     - 37.5
     - 34.0
     - 31.5
   * - Overshoot, ESR 0 (mV)
     - 16.3
     - 15.7
     - 15.2
   * - Phase margin, 50 mA, ESR 0 (deg)
     - 63.0
     - 64.2
     - 64.9
   * - Supply rejection, 10 kHz, 50 mA (dB)
     - 50.6
     - 49.9
     - 49.4
   * - Quiescent current, no load (uA)
     - 67.4
     - 81.8
     - 96.4
   * - Quiescent current, 50 mA (uA)
     - 69.4
     - 84.4
     - 99.4

Every current in the regulator scales with the bias current, and so does the quiescent
current, which passes 90 uA at 2.4 uA (99.4 uA at 50 mA). The 90 uA limit is met at 2 uA.
At 1.6 uA the undershoot rises to 37.5 mV, within the limit of 40 mV but over the project's
own room of 36 mV. Every other figure stays within its limit over the range.

The output with the reference driven through 1, 10 and 100 kOhm is listed below (``dc`` and
``startup_app --at startup_load=1200``, each with ``--corner tt --at
vref_resistance=1e3,1e4,1e5``). The reference input draws no DC current while VIN is present,
so the output does not move. The resistance adds to the soft start's filter and delays the
start by 3.3 us at 100 kOhm.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1 kOhm
     - 10 kOhm
     - 100 kOhm
   * - Output, no load (V)
     - 1.2121
     - 1.2121
     - 1.2121
   * - Output, 50 mA (V)
     - 1.1928
     - 1.1928
     - 1.1928
   * - Start-up settle, 1.2 kOhm (us)
     - 48.1
     - 48.4
     - 51.4
   * - Start-up peak, 1.2 kOhm (V)
     - 1.201
     - 1.201
     - 1.201

8.5 Quiescent current over corners and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The quiescent current at no load and at 50 mA is listed below at every corner and at tt over
temperature (``iq --at iload=0,0.05`` at every corner, and at tt with ``--at temp=-40,85``),
with the ceiling clamp's currents from the ``clamp`` testbench at the same corner, supply and
temperature (``clamp --at loads=1 --at vdd=VIN``). The clamp's sink is its 2 uA bias. Its
shunt runs from the output to ``vss``, so the ``iq`` testbench counts it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Iq, no load (uA)
     - Iq, 50 mA (uA)
     - Clamp sink (uA)
     - Clamp pull-up, no load (uA)
     - Clamp shunt, no load (uA)
     - Clamp shunt, 50 mA (uA)
   * - tt
     - 81.8
     - 84.4
     - 2.00
     - 0.00
     - 0.1
     - 0.03
   * - tt, -40 C
     - 83.2
     - 85.3
     - 2.00
     - 0.00
     - 0.0
     - 0.00
   * - tt, 85 C
     - 321.7
     - 84.9
     - 2.00
     - 0.10
     - 239.5
     - 1.01
   * - ss_cold
     - 81.4
     - 83.2
     - 2.00
     - 0.00
     - 0.0
     - 0.00
   * - ss_hot
     - 96.1
     - 82.5
     - 2.00
     - 0.00
     - 16.1
     - 0.17
   * - ff_cold
     - 85.0
     - 87.4
     - 2.00
     - 0.00
     - 0.0
     - 0.00
   * - ff_hot
     - 1645.4
     - 91.5
     - 2.00
     - 0.92
     - 1559.2
     - 5.81

At 85 C with no load the pass device leaks more than the divider draws, and the clamp's shunt
takes the difference (*Quiescent current at 85 C with no load*). The quiescent current is then
321.7 uA at tt and 1645.4 uA at ff_hot. With load the leakage is drawn by the load in place of
the shunt, and at 50 mA the quiescent current stays at 82.5 to 91.5 uA over the corners and
temperatures, the highest at ff_hot, where no row applies.

8.6 Output capacitor
~~~~~~~~~~~~~~~~~~~~

The loop testbench was run at ff_cold and ss_hot, the corners of the fastest and the slowest
loop, at 0, 1 and 50 mA over 0.47, 1, 2.2 and 4.7 uF, ESR 0, 50, 100 and 200 mOhm and ESL
0.5, 1 and 3 nH, 288 points in all (``make cap-range`` on the circuit of commit 4d5fb05, that is ``loop --corner ff_cold --at
vdd=1.98`` and ``loop --corner ss_hot --at vdd=1.62``, each with ``--at iload=0,0.001,0.05
--at cout=0.47e-6,1e-6,2.2e-6,4.7e-6 --at esr=0,0.05,0.1,0.2 --at esl=0.5e-9,1e-9,3e-9``).
The capacitance and ESL are the testbench parameters ``cout`` and ``esl``, 1 uF and 1 nH by
default. Every point is written to ``build/cap_range/cap_range.csv``. The least phase margin
over both corners and the three loads is listed below for each capacitor, with the corner and
load where it is found.

.. list-table::
   :header-rows: 1

   * - C (uF)
     - ESR (mOhm)
     - ESL 0.5 nH
     - ESL 1 nH
     - ESL 3 nH
   * - 0.47
     - 0
     - 12.7, ss_hot 50 mA (under 45)
     - 18.0, ss_hot 50 mA (under 45)
     - 32.8, ss_hot 50 mA (under 45)
   * - 0.47
     - 50
     - 33.7, ss_hot 50 mA (under 45)
     - 40.1, ss_hot 50 mA (under 45)
     - 50.7, ss_hot 0 mA
   * - 0.47
     - 100
     - 37.0, ss_hot 50 mA (under 45)
     - 45.2, ss_hot 50 mA
     - 50.7, ss_hot 0 mA
   * - 0.47
     - 200
     - 7.0, ff_cold 50 mA (under 45)
     - 15.2, ff_cold 50 mA (under 45)
     - 31.6, ff_cold 50 mA (under 45)
   * - 1
     - 0
     - 56.5, ss_hot 0 mA
     - 56.5, ss_hot 0 mA
     - 56.5, ss_hot 0 mA
   * - 1
     - 50
     - 56.6, ss_hot 0 mA
     - 56.6, ss_hot 0 mA
     - 56.6, ss_hot 0 mA
   * - 1
     - 100
     - 56.7, ss_hot 0 mA
     - 56.7, ss_hot 0 mA
     - 56.7, ss_hot 0 mA
   * - 1
     - 200
     - 11.7, ff_cold 50 mA (under 45)
     - 19.0, ff_cold 50 mA (under 45)
     - 31.8, ff_cold 50 mA (under 45)
   * - 2.2
     - 0
     - 67.0, ss_hot 0 mA
     - 67.0, ss_hot 0 mA
     - 67.0, ss_hot 0 mA
   * - 2.2
     - 50
     - 67.1, ss_hot 0 mA
     - 67.1, ss_hot 0 mA
     - 67.1, ss_hot 0 mA
   * - 2.2
     - 100
     - 66.5, ff_cold 50 mA
     - 67.2, ss_hot 0 mA
     - 62.5, ff_cold 50 mA
   * - 2.2
     - 200
     - 13.9, ff_cold 50 mA (under 45)
     - 20.7, ff_cold 50 mA (under 45)
     - 31.7, ff_cold 50 mA (under 45)
   * - 4.7
     - 0
     - 65.5, ff_cold 50 mA
     - 65.3, ff_cold 50 mA
     - 64.9, ff_cold 50 mA
   * - 4.7
     - 50
     - 77.2, ss_hot 0 mA
     - 77.2, ss_hot 0 mA
     - 77.2, ss_hot 0 mA
   * - 4.7
     - 100
     - 69.1, ff_cold 50 mA
     - 74.9, ff_cold 50 mA
     - 61.8, ff_cold 50 mA
   * - 4.7
     - 200
     - 14.7, ff_cold 50 mA (under 45)
     - 21.4, ff_cold 50 mA (under 45)
     - 31.7, ff_cold 50 mA (under 45)

The phase margin stays at 45 deg or more with 1 to 4.7 uF, an ESR of 0 to 100 mOhm and an ESL
of 0.5 to 3 nH, and the least margin over that range is 56.5 deg (1 uF, ss_hot, no load).
With 0.47 uF the crossover at 50 mA moves up and the margin falls to 12.7 deg at ss_hot with
ESR 0. With 200 mOhm the ESR zero holds the loop gain up to about 10 MHz and the least
margin, found at 50 mA, falls to 7.0 to 31.8 deg. The range was run at ff_cold and ss_hot only. At
1 uF with ESR 0 and 10 mOhm the sign-off run covers every corner (section 4).

8.7 Enable input
~~~~~~~~~~~~~~~~

The thresholds of ``en`` are listed below, from a ramp of ``en`` up and down over 100 us each
through 1 kOhm, with the enable block on its loads (``enable_input --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot``). A threshold is the input voltage at which ``off`` crosses
half of VIN. The hysteresis is 351 to 541 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising (V)
     - Falling (V)
     - Rising / VIN
     - Falling / VIN
     - Hysteresis (mV)
   * - tt
     - 1.064
     - 0.653
     - 0.591
     - 0.363
     - 410
   * - ss_cold
     - 1.019
     - 0.479
     - 0.629
     - 0.296
     - 541
   * - ss_hot
     - 0.965
     - 0.614
     - 0.596
     - 0.379
     - 351
   * - ff_cold
     - 1.167
     - 0.691
     - 0.590
     - 0.349
     - 477
   * - ff_hot
     - 1.151
     - 0.758
     - 0.581
     - 0.383
     - 393

9. Layout
---------

The error amplifier, the LTE buffer and the bias mirrors are drawn in Magic, each by one script
in ``layout/``, and ``make layout`` builds their GDS. Each drawn block has its own sign-off
configuration of kind analog that runs DRC (the PDK's KLayout deck and Magic's full rules), LVS
(Magic extraction and netgen) and one row on the extracted block alone. The status from the
sign-off run at commit 574574a is given below.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - DRC
     - LVS
     - Own row
   * - ``bias_mirrors``
     - 2,099
     - clean
     - matched
     - output current 2.001 to 2.007 uA (1.8 to 2.2 uA), met
   * - ``error_amp``
     - 8,784
     - clean
     - matched
     - gain 34.10 dB at ff_hot against at least 35 dB (36.33 dB at best), not met
   * - ``lte_buffer``
     - 11,857
     - clean
     - matched
     - output impedance with the couplings against the buffer with them open, 0.124 at worst
       (at most 0.25), met

The amplifier's input pair is eight units in a common centroid (A B B A B A A B) with end
dummies, in its own n-well on the tail node. In the LTE buffer M11 sits between the two halves
of M12 and M14 between the two parts of M15, and M13 has its own n-well tied to ``ea``. The
couplings and their resistors are placed beside the gates that they drive. Every block has
guard rings on ``vss`` and on its wells.

The pictures below are generated by ``make layout-png`` from the built GDS.

.. list-table::
   :header-rows: 1

   * - Error amplifier
     - LTE buffer
     - Bias mirrors
   * - .. image:: layout_error_amp.png
     - .. image:: layout_lte_buffer.png
     - .. image:: layout_bias_mirrors.png

10. Rows not met
----------------

Every row of the specification is met in the sign-off run at commit 4d5fb05. The two rows below
are not met and stand on the project's pending list with the attempts recorded there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Best figure so far
   * - Error amplifier gain at ff_hot (the amplifier's own row)
     - at least 35 dB
     - 34.10 dB, extracted
     - 35.5 dB on the schematic with the fold mirror at L 1.8, at the cost of 4.2 deg of outer
       margin at ss_hot and 50 mA
   * - Shutdown current at tt (project row)
     - at most 1 uA
     - 3.57 uA, the pass device's leakage with its gate at VIN
     - 9.3 nA for a lone pass device at L 0.18 and equal W/L, which gave up the supply
       rejection at ss_cold (32.8 dB against 35 dB at commit 3cb3e30)

Beside it, the spread of M13's current over mismatch (a sigma of 11 % at ss_cold against a goal
of under 5 % in the plan) stands on the pending list with its attempts. Both inequalities of
the low end that it bears on hold at its 3 sigma high (*Pass gate window*, section 6). The
ceiling clamp's detector has a voltage gain of 2 to 4 at its trip at the hot corners, under
the 10 of the plan, and its path is judged on the loop at the load where it is mid-swing.
