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

The regulator contains the six blocks shown below. The error amplifier compares the divided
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

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Simulated as
   * - ``error_amp``
     - current-mirror OTA, pfet_01v8_lvt input pair in common centroid, output damper
     - extracted layout
   * - ``lte_buffer``
     - M13 follower, M11/M12 mirror (ratio 12), M14/M15 mirror (ratio 11.7), Cc1 Rc1 Cc2 Rc2 R3
     - extracted layout
   * - ``bias_mirrors``
     - cascode mirrors from the 2 uA bias current
     - extracted layout
   * - ``pass_device``
     - pfet_01v8, 75 segments of 600 um at L 0.22 um (45 mm)
     - schematic
   * - ``divider``
     - res_high_po units, 61 over 60
     - schematic
   * - ``soft_start``
     - RC filter on the reference (tau near 15 us) with a discharge switch held from the reference
     - schematic

2. Pins
-------

The ports of the top cell ``citron_ldo`` are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vin``
     - supply
     - input supply, 1.62 to 1.98 V
   * - ``vout``
     - output
     - regulated output, 1.2 V, to the off-chip capacitor and the load
   * - ``vsense``
     - input
     - top of the feedback divider, joined to ``vout`` at the load
   * - ``vref``
     - input
     - 0.6 V reference
   * - ``ibias``
     - input
     - 2 uA bias current, sunk to ``vss``
   * - ``vss``
     - ground
     - ground, and the return of every quiescent current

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

Every figure in this section comes from the last sign-off run, ``signoff run
signoff/citron_rail.toml``, made by ``.ci/run`` on a fresh clone of the present circuit. In that
run the error amplifier, the LTE buffer and the bias mirrors are simulated from their extracted
layouts (capacitance only), and the pass device, divider, soft start and top level from their
schematics. This is written "extracted" below. Each entry is the row's own figure at one corner,
already the worst over the loads, ESR values and supplies that the row lists. Min and Max are
taken over the five corners from the figures that the run recorded at each corner, and Typ is
the figure at tt. The Limit column gives the specification's limit.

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
     - 8.2
     - 8.2
     - 17.2
     - at most 36
     - mV
     - extracted
   * - Undershoot
     - 0 to 50 mA in 100 ns, ESR 0 and 10 mOhm
     - 27.3
     - 32.4
     - 39.5
     - at most 40
     - mV
     - extracted
   * - Overshoot
     - 50 to 0 mA in 100 ns, ESR 0 and 10 mOhm
     - 12.1
     - 14.4
     - 17.0
     - at most 40
     - mV
     - extracted
   * - Phase margin
     - Tian injection, least over 0, 0.1, 1, 10 and 50 mA, ESR 0 and 10 mOhm
     - 45.9
     - 47.2
     - 52.8
     - at least 45
     - deg
     - extracted
   * - Start-up time
     - VIN 0 to its corner value in 10 us, 1.2 kOhm load, from VIN at 1.62 V to VOUT within 3 %
     - 37.2
     - 48.5
     - 62.5
     - at most 100
     - us
     - extracted
   * - Start-up peak
     - as above, from every node at 0 V and from a settled reference
     - 1.192
     - 1.200
     - 1.205
     - at most 1.26
     - V
     - extracted
   * - Quiescent current, no load
     - tt only, from a transient, IBIAS included
     -
     - 76.2
     -
     - at most 90
     - uA
     - extracted
   * - Quiescent current, 50 mA
     - tt only, from a transient, IBIAS included
     -
     - 77.9
     -
     - at most 90
     - uA
     - extracted
   * - Lowest output over 0 to 50 mA
     - mean less 3 sigma of 30 mismatch samples, VIN 1.62 and 1.98 V
     - 1.1658
     - 1.1775
     - 1.1817
     - at least 1.164
     - V
     - extracted
   * - Highest output over 0 to 50 mA
     - mean plus 3 sigma of 30 mismatch samples, VIN 1.62 and 1.98 V
     - 1.2129
     - 1.2195
     - 1.2296
     - at most 1.236
     - V
     - extracted
   * - Supply rejection
     - 10 kHz, 50 mA
     - 24.9
     - 59.0
     - 68.2
     - at least 35
     - dB
     - extracted
   * - LTE buffer output impedance over the plain follower's
     - 1 MHz, equal current, tt only
     -
     - 0.228
     -
     - at most 0.25
     -
     - extracted
   * - Model undershoot against the transistors
     - ESR 0, magnitude of the difference
     - 0.8
     - 2.6
     - 3.3
     - at most 20
     - %
     - model against extracted
   * - Output noise (stretch goal)
     - 10 Hz to 100 kHz, 50 mA, tt only, from .noise
     -
     - 60.2
     -
     - at most 80
     - uVrms
     - extracted

Note that the supply rejection at ss_cold misses its limit (section 9). The output noise
counts no noise of the reference source itself.

The project holds two further rows of its own in the same run, listed below.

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
     - 61.8
     - 61.8
     - 62.6
     - at least 45
     - deg
     - extracted
   * - M12 current less M15 current with M13 off
     - gate swept to 0.1 V under VIN, least over 30 samples, VIN 1.62 and 1.98 V
     - 1.03
     - 2.56
     - 3.46
     - at least 0
     - uA
     - extracted

5. Typical performance curves
-----------------------------

The curves below are generated files. ``make plots`` runs ``scripts/plots.py``, which starts
each run named below, reads the curve that the testbench writes into its run folder, and
redraws the PNG in ``doc/``. Every run uses mean devices (``--samples 0``) with the error
amplifier, LTE buffer and bias mirrors extracted, and every command is run from the project's
root with ``-j 1 --out build/plots/BENCH.CORNER``.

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
from one run of ``signoff sim signoff/citron_rail.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot``. The model and the transistors agree within 3.3 %, against
the limit of 20 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Difference (%)
   * - tt
     - 31.52
     - 32.36
     - 2.6
   * - ss_cold
     - 30.38
     - 30.15
     - 0.8
   * - ss_hot
     - 34.58
     - 35.54
     - 2.7
   * - ff_cold
     - 26.41
     - 27.32
     - 3.3
   * - ff_hot
     - 38.76
     - 39.51
     - 1.9

The model's other figures are compared below with the transistor runs of the sign-off at the
same corner. The margin is that at 50 mA and ESR 0, where both are least, and the model's lies
2.3 to 3.5 deg under Tian's. The supply rejection and the noise are at 50 mA.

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
     - 44.2
     - 50.5
     - 43.2
     - 43.2
     - 45.1
   * -
     - transistors, Tian injection
     - 47.2
     - 52.8
     - 46.6
     - 45.9
     - 47.9
   * - Crossover at 50 mA (MHz)
     - model
     - 1.26
     - 0.87
     - 1.11
     - 1.55
     - 1.07
   * - Supply rejection at 10 kHz (dB)
     - model
     - 59.6
     - 25.2
     - 53.8
     - 68.8
     - 68.8
   * -
     - transistors
     - 59.0
     - 24.9
     - 53.3
     - 68.1
     - 68.2
   * - Output noise, 10 Hz to 100 kHz (uVrms)
     - model
     - 62.1
     - 55.1
     - 65.1
     - 56.8
     - 68.1
   * -
     - transistors, ``.noise``
     - 60.2
     -
     -
     -
     -
   * - Load regulation, 0 to 50 mA (mV)
     - model
     - -15.3
     - -17.0
     - -16.6
     - -13.0
     - -21.2
   * -
     - transistors, operating points
     - -15.4
     - -16.8
     - -16.7
     - -13.1
     - -20.9
   * - Lowest output, 3 sigma (V)
     - model
     - 1.175
     - 1.168
     - 1.177
     - 1.174
     - 1.171
   * -
     - transistors, ``dc`` with 30 samples
     - 1.1775
     - 1.1658
     - 1.1801
     - 1.1747
     - 1.1817
   * - Highest output, 3 sigma (V)
     - model
     - 1.221
     - 1.213
     - 1.226
     - 1.216
     - 1.232
   * -
     - transistors, ``dc`` with 30 samples
     - 1.2195
     - 1.2129
     - 1.2232
     - 1.2149
     - 1.2296

The model's amplifier and stage poles at each corner are listed below, at no load and at
50 mA. The output pole moves with the load from a few hertz to about 3 kHz, and every other
pole stays above the crossover.

.. list-table::
   :header-rows: 1

   * - Pole (no load / 50 mA)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Amplifier, f2 (kHz)
     - 102 / 101
     - 97 / 156
     - 83 / 79
     - 134 / 136
     - 205 / 109
   * - ``ea`` node (MHz)
     - 4.1 / 3.5
     - 4.0 / 2.2
     - 3.5 / 2.7
     - 5.1 / 4.5
     - 7.2 / 3.8
   * - NMOS mirror (MHz)
     - 6.8 / 6.7
     - 7.8 / 7.2
     - 6.0 / 5.9
     - 8.0 / 7.9
     - 6.2 / 6.1
   * - Gate (MHz)
     - 12.8 / 8.9
     - 17.8 / 8.3
     - 11.2 / 7.7
     - 14.7 / 10.2
     - 8.9 / 7.5
   * - Output (Hz)
     - 2.9 / 2971
     - 2.9 / 3674
     - 2.5 / 3124
     - 3.5 / 3411
     - 3.1 / 2717

The planted fault ``fault_tail_cut`` (the six tail units at W 2 in place of W 8) moves the
model with the circuit. It takes f2 from 102 to 54 kHz at tt and no load, and from 205 to
98 kHz at ff_hot. The model's margin at 50 mA falls from 44.2 to 41.8 deg at tt and from 45.1
to 37.9 deg at ff_hot, beside Tian's 43.5 and 38.4 deg, and its undershoot stays within 0.9 %
of the transistors' (58.2 against 58.7 mV at tt), from ``signoff sim signoff/citron_rail.toml
model --corner tt,ff_hot`` on the patched copy.

7. Application information
--------------------------

**Output capacitor.** The regulator needs 1 uF at ``vout`` with an ESR of 0 to 10 mOhm and an
ESL near 1 nH. The capacitor sets the dominant pole, and the least phase margin is found at
50 mA with ESR 0, where no ESR zero helps. Above its series resonance near 5 MHz the capacitor
is inductive, and the loop gain flattens there (section 5). Capacitors outside this range have
not been simulated.

**Sense line.** ``vsense`` is the top of the divider and must be joined to ``vout`` at the load,
so that the drop in the output line is regulated out. Every testbench joins them at the
capacitor.

**Bias current.** ``ibias`` takes a 2 uA current, which the testbenches draw from VIN, and
returns it to ``vss``. The bias mirrors copy it to the amplifier and the buffer, so every current in the
regulator scales with it. It is counted in the quiescent current. The bias block alone holds
its output current at 2.001 to 2.007 uA over its corners.

**Reference.** ``vref`` takes 0.6 V. The testbenches drive it through 1 kOhm. The soft start
filters it with a time constant near 15 us, so noise of the reference source above about 10 kHz
is attenuated, and noise below that reaches the output multiplied by about 2. The reference
also supplies the soft start's hold inverter, which loads it only while VIN is low.

**Start-up.** With VIN rising from 0 to its final value in 10 us into a 1.2 kOhm load, the
output follows the filtered reference and settles within 3 % of 1.2 V in 37 to 63 us after VIN
passes 1.62 V, with a peak of at most 1.205 V. The soft start's capacitor is held discharged
while VIN is low by a switch whose gate is fed from the reference, so the start is the same
when the reference is present before VIN.

8. Layout
---------

The error amplifier, the LTE buffer and the bias mirrors are drawn in Magic, each by one script
in ``layout/``, and ``make layout`` builds their GDS. Each drawn block has its own sign-off
configuration of kind analog that runs DRC (the PDK's KLayout deck and Magic's full rules), LVS
(Magic extraction and netgen) and one row on the extracted block alone. The status from the last
sign-off run is given below.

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
     - 8,524
     - clean
     - matched
     - gain 33.6 dB at ff_hot against at least 35 dB (35.8 dB at tt), not met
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

9. Rows not met
---------------

The rows below are not met in the last sign-off run and stand on the project's pending list,
each with the attempts recorded there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Best figure so far
   * - Supply rejection at 10 kHz and 50 mA, ss_cold
     - at least 35 dB
     - 24.9 dB, extracted
     - 34.1 dB on the schematic, with M15 at ratio 12.8, at the cost of the buffer's output
       impedance ratio (0.288) and the outer margin (40.3 deg)
   * - Error amplifier gain at ff_hot (the amplifier's own row)
     - at least 35 dB
     - 33.6 dB, extracted and on the schematic
     - 35.5 dB on the schematic with the fold mirror at L 1.8, at the cost of 4.2 deg of outer
       margin at ss_hot and 50 mA

The supply rejection is lost at the low end of the pass gate window. At ss_cold, 1.62 V and
50 mA the amplifier output sits at 0.124 V, under the floor of about 0.16 V at which its
output device keeps its full output resistance. Every change tried that raises it there also
raises the buffer's output impedance ratio or lowers the outer margin (Pass gate window,
section 3). The model, which closes the measured open-loop supply feed-through with its loop
gain, gives 25.2 dB there and so reproduces the miss.

Beside these rows, the spread of M13's current over mismatch (a sigma of 19 % at ss_cold
against a goal of under 5 % in the plan) is not mended, and stands on the pending list with its
attempts. The output band that it sets is met at every corner.
