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

The regulator contains the seven blocks shown below. The error amplifier compares the divided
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
     - res_high_po units, 121 over 120, with about 1 pF across the upper string
     - schematic
   * - ``ceiling_clamp``
     - NMOS pair against a level under VIN, gate pull-up, 2 mm output shunt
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

Every figure in this section comes from the sign-off run ``signoff run
signoff/citron_rail.toml`` made by ``.ci/run`` on a fresh clone at commit 357789f. In that run
the error amplifier, the LTE buffer and the bias mirrors are simulated from their extracted
layouts (capacitance only), and the pass device, divider, soft start and top level from their
schematics. The pass device's schematic carries the gate fringe taken from one extracted
segment (*Pass gate fringe*). This is written "extracted" below. Each entry is the row's own figure at one corner,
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
     - 7.7
     - 7.7
     - 18.3
     - at most 36
     - mV
     - extracted
   * - Undershoot
     - 0 to 50 mA in 100 ns, ESR 0 and 10 mOhm
     - 25.7
     - 30.6
     - 38.5
     - at most 40
     - mV
     - extracted
   * - Overshoot
     - 50 to 0 mA in 100 ns, ESR 0 and 10 mOhm
     - 11.7
     - 13.9
     - 16.7
     - at most 40
     - mV
     - extracted
   * - Phase margin
     - Tian injection, least over 0, 0.1, 1, 10 and 50 mA, ESR 0 and 10 mOhm
     - 46.9
     - 48.2
     - 57.2
     - at least 45
     - deg
     - extracted
   * - Start-up time
     - VIN 0 to its corner value in 10 us, 1.2 kOhm load, from VIN at 1.62 V to VOUT within 3 %
     - 36.8
     - 48.1
     - 61.7
     - at most 100
     - us
     - extracted
   * - Start-up peak
     - as above, from every node at 0 V and from a settled reference
     - 1.193
     - 1.201
     - 1.206
     - at most 1.26
     - V
     - extracted
   * - Quiescent current, no load
     - tt only, from a transient, IBIAS included
     -
     - 84.8
     -
     - at most 90
     - uA
     - extracted
   * - Quiescent current, 50 mA
     - tt only, from a transient, IBIAS included
     -
     - 86.5
     -
     - at most 90
     - uA
     - extracted
   * - Lowest output over 0 to 50 mA
     - mean less 3 sigma of 30 mismatch samples, VIN 1.62 and 1.98 V
     - 1.1662
     - 1.1787
     - 1.1828
     - at least 1.164
     - V
     - extracted
   * - Highest output over 0 to 50 mA
     - mean plus 3 sigma of 30 mismatch samples, VIN 1.62 and 1.98 V
     - 1.2136
     - 1.2200
     - 1.2307
     - at most 1.236
     - V
     - extracted
   * - Supply rejection
     - 10 kHz, 50 mA
     - 23.5
     - 59.6
     - 70.0
     - at least 35
     - dB
     - extracted
   * - LTE buffer output impedance over the plain follower's
     - 1 MHz, equal current, tt only
     -
     - 0.226
     -
     - at most 0.25
     -
     - extracted
   * - Model undershoot against the transistors
     - ESR 0, magnitude of the difference
     - 1.1
     - 2.5
     - 2.7
     - at most 20
     - %
     - model against extracted
   * - Output noise (stretch goal)
     - 10 Hz to 100 kHz, 50 mA, tt only, from .noise
     -
     - 58.9
     -
     - at most 80
     - uVrms
     - extracted

Note that the supply rejection at ss_cold misses its limit (section 9). The output noise
counts no noise of the reference source itself. The sign-off extraction counts the MIM devices'
plate-to-plate capacitance twice (*MIM plate-to-plate capacitance counted twice*). Without that
share the least phase margin is 46.39 deg (ff_cold, 50 mA, ESR 0, over every corner, load and ESR value) and the largest undershoot 38.22 mV (ff_hot, ESR 0, over every corner and ESR value), against 46.87 deg and 38.47 mV on the sign-off extraction.

The project holds three further rows of its own in the same run, listed below.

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
     - 60.6
     - 60.8
     - 63.2
     - at least 45
     - deg
     - extracted
   * - M12 current less M15 current with M13 off
     - gate swept to 0.1 V under VIN, mean less 3 sigma of 30 samples, VIN 1.62 and 1.98 V
     - -0.91
     - 0.93
     - 2.02
     - at least 0
     - uA
     - extracted
   * - Output error after a start from the false state
     - gate low, ``ea`` and VOUT at VIN, 1.2 kOhm load, 1.5 ms, VIN 1.62 and 1.98 V
     - 0.002
     - 0.003
     - 0.007
     - at most 5
     - mV
     - extracted

5. Typical performance curves
-----------------------------

The curves below are generated files. ``make plots`` runs ``scripts/plots.py``, which starts
each run named below, reads the curve that the testbench writes into its run folder, and
redraws the PNG in ``doc/``. Every run uses mean devices (``--samples 0``) with the error
amplifier, LTE buffer and bias mirrors extracted, and every command is run from the project's
root with ``-j 1 --out build/plots/BENCH.CORNER``. The curves below were drawn on the circuit of
commit 357789f.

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
from the model testbench's runs in the sign-off run at commit 357789f (the same runs as
``signoff sim signoff/citron_rail.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
esr=0``). The model and the transistors agree within 2.7 %, against the limit of 20 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV)
     - Transistors (mV)
     - Difference (%)
   * - tt
     - 29.84
     - 30.60
     - 2.5
   * - ss_cold
     - 28.78
     - 28.48
     - 1.1
   * - ss_hot
     - 32.74
     - 33.59
     - 2.5
   * - ff_cold
     - 25.01
     - 25.71
     - 2.7
   * - ff_hot
     - 37.84
     - 38.47
     - 1.6

The model's other figures are compared below with the transistor runs of the sign-off at the
same corner. The margin is that at 50 mA and ESR 0, where both are least, and the model's lies
2.1 to 3.2 deg under Tian's. The supply rejection and the noise are at 50 mA.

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
     - 45.4
     - 55.0
     - 44.4
     - 44.5
     - 46.4
   * -
     - transistors, Tian injection
     - 48.2
     - 57.2
     - 47.5
     - 46.9
     - 49.0
   * - Crossover at 50 mA (MHz)
     - model
     - 1.34
     - 0.86
     - 1.18
     - 1.64
     - 1.13
   * - Supply rejection at 10 kHz (dB)
     - model
     - 60.2
     - 23.8
     - 54.2
     - 69.3
     - 70.7
   * -
     - transistors
     - 59.6
     - 23.5
     - 53.7
     - 68.5
     - 70.0
   * - Output noise, 10 Hz to 100 kHz (uVrms)
     - model
     - 60.6
     - 53.8
     - 63.5
     - 55.6
     - 66.7
   * -
     - transistors, ``.noise``
     - 58.9
     -
     -
     -
     -
   * - Load regulation, 0 to 50 mA (mV)
     - model
     - -14.7
     - -16.7
     - -16.0
     - -12.5
     - -21.3
   * -
     - transistors, operating points
     - -14.8
     - -16.5
     - -16.1
     - -12.6
     - -21.1
   * - Lowest output, 3 sigma (V)
     - model
     - 1.176
     - 1.170
     - 1.178
     - 1.175
     - 1.172
   * -
     - transistors, ``dc`` with 30 samples
     - 1.1787
     - 1.1662
     - 1.1813
     - 1.1760
     - 1.1828
   * - Highest output, 3 sigma (V)
     - model
     - 1.222
     - 1.214
     - 1.226
     - 1.216
     - 1.232
   * -
     - transistors, ``dc`` with 30 samples
     - 1.2200
     - 1.2136
     - 1.2236
     - 1.2154
     - 1.2307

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
     - 106 / 105
     - 100 / 167
     - 87 / 83
     - 139 / 141
     - 220 / 114
   * - ``ea`` node (MHz)
     - 4.6 / 3.8
     - 4.4 / 2.6
     - 3.9 / 3.0
     - 5.7 / 4.9
     - 8.8 / 4.2
   * - NMOS mirror (MHz)
     - 8.0 / 8.0
     - 9.2 / 8.5
     - 7.1 / 7.0
     - 9.4 / 9.3
     - 7.2 / 7.2
   * - Gate (MHz)
     - 11.6 / 8.4
     - 16.2 / 7.9
     - 10.2 / 7.3
     - 13.4 / 9.7
     - 8.1 / 7.1
   * - Output (Hz)
     - 2.9 / 2972
     - 2.9 / 3676
     - 2.5 / 3125
     - 3.5 / 3412
     - 3.1 / 2718

The planted fault ``fault_tail_cut`` (the six tail units at W 2.5 in place of W 10) moves the
model with the circuit. At tt it takes f2 from 106 to 56 kHz at no load and from 105 to 54 kHz
at 50 mA, and the model's margin at 50 mA from 45.4 to 43.8 deg, while its undershoot stays
within 0.4 % of the transistors' (55.19 against 55.42 mV), from ``signoff sim
signoff/citron_rail.toml model --corner tt --at esr=0`` on a copy with the patch applied at
commit 357789f.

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
output follows the filtered reference and settles within 3 % of 1.2 V in 37 to 62 us after VIN
passes 1.62 V, with a peak of at most 1.206 V. The soft start's capacitor is held discharged
while VIN is low by a switch whose gate is fed from the reference, so the start is the same
when the reference is present before VIN.

8. Layout
---------

The error amplifier, the LTE buffer and the bias mirrors are drawn in Magic, each by one script
in ``layout/``, and ``make layout`` builds their GDS. Each drawn block has its own sign-off
configuration of kind analog that runs DRC (the PDK's KLayout deck and Magic's full rules), LVS
(Magic extraction and netgen) and one row on the extracted block alone. The status from the
sign-off run at commit 357789f is given below.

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
     - gain 33.98 dB at ff_hot against at least 35 dB (36.19 dB at tt), not met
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

The rows below are not met in the sign-off run at commit 357789f and stand on the project's
pending list, each with the attempts recorded there.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Best figure so far
   * - Supply rejection at 10 kHz and 50 mA, ss_cold
     - at least 35 dB
     - 23.5 dB, extracted
     - 34.1 dB on the schematic, with M15 at ratio 12.8, at the cost of the buffer's output
       impedance ratio (0.288) and the outer margin (40.3 deg)
   * - Error amplifier gain at ff_hot (the amplifier's own row)
     - at least 35 dB
     - 33.98 dB, extracted
     - 35.5 dB on the schematic with the fold mirror at L 1.8, at the cost of 4.2 deg of outer
       margin at ss_hot and 50 mA
   * - M12 current less M15 current with M13 off, mean less 3 sigma (project row)
     - at least 0 uA
     - -0.91 uA at ff_cold, 1.98 V, extracted
     - every sample above 0 (1.03 uA at least); the regulator leaves the state at every corner

The supply rejection is lost at the low end of the pass gate window. At ss_cold, 1.62 V and
50 mA the amplifier output sits at 0.123 V (mean of the 30 samples), under the floor of about
0.16 V at which its output device keeps its full output resistance. Every change tried that
raises it there also raises the buffer's output impedance ratio or lowers the outer margin (Pass
gate window, section 3). The amplifier's tail current, raised to 15.8 uA for the outer margin,
cost 1.4 dB there. The model, which closes the measured open-loop supply feed-through with its
loop gain, gives 23.8 dB there and so reproduces the miss.

The false state is held off by M12's current over M15's at the gate with M13 off. The spread of
the two LTE mirrors takes that margin below zero at 3 sigma at ff_cold and ss_cold, and every
mirror size tried for the spread costs the zout ratio, the quiescent current or the supply
rejection (False state judged at mean less 3 sigma). A start from the state recovers at every
corner, the gate in 4 to 9 us and the output into the 1.2 kOhm load within 0.6 ms.

Beside these rows, the spread of M13's current over mismatch (a sigma of 19 % at ss_cold
against a goal of under 5 % in the plan) is not mended, and stands on the pending list with its
attempts. The output band that it sets is met at every corner.
