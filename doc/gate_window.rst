.. ----------------------------------------------------------------------------
.. gate_window.rst  pass gate window at ss_cold and ff_hot
.. ----------------------------------------------------------------------------

Pass gate window
================

1. Design
---------

The pass gate must reach from full-on at ss_cold, 1.62 V and 50 mA to nearly off at ff_hot
with no load. The gate is the amplifier output ea plus M13's source-gate voltage, and each end
of the window is held as one inequality.

* Low end (ss_cold, 1.62 V, 50 mA): ea must stay at or above the amplifier's conductance floor
  of 0.16 V while the gate is low enough for the pass device to carry 50 mA, and M13's drain
  (N2, at I13 R3) must stay at least 4 Ut under its source, the gate. Both are judged with I13
  at its 3 sigma high (section 6).
* High end (ff_hot, 1.98 and 1.62 V, no load): the ceiling clamp must trip between every
  normal operating point of ea and the amplifier's conductance ceiling (VIN - 0.12 V), and its
  shunt must sink what the pass device leaks beyond the divider's current there (section 7).
  Until the clamp was added, the pass leakage at the gate ceiling had to be at most a third of
  the divider current, which sections 2 to 5 judge.

The present circuit has M13 (W 200, L 0.35) with its n-well on ea, the pass device at 30.6 mm
and L 0.15, the divider at 121 over 120 units of 1.72 um (7.4 uA at tt) with a speed-up
capacitor of about 2 pF across its upper string, M12 at 23 fingers against M11's four strings
of two fingers, M15 at 11 fingers against M14's two strings of two, R3 at 23.4 kOhm and the
ceiling clamp. The ``dc`` testbench prints the low end, the ``clamp`` testbench the clamp's trip
window and currents, and the ``ceiling`` testbench the pass leakage from a buffer and pass
device whose ea is held at VIN - 0.12 V and whose output is held at 1.2 V.

2. Results
----------

The table below gives both inequalities at every corner and supply for the joined regulator
with the 45 mm, L 0.22 pass device, M13 at W 200 and R3 at 27.3 kOhm, with the error amplifier,
LTE buffer and bias mirrors extracted and mean devices (``signoff
sim signoff/citron_rail.toml dc --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at
vdd=1.62,1.98 --samples 0`` and the same corners of ``ceiling``). The low end is ea at
50 mA against the 0.16 V floor, and the high end is the pass leakage at the gate ceiling over
the divider current, against a third.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - ea at 50 mA (V)
     - Low end
     - I13 at 50 mA (uA)
     - Gate ceiling (V)
     - Leakage over divider current
     - High end
     - Output over 0 to 50 mA (V)
   * - tt, 1.62 V
     - 0.500
     - met
     - 12.4
     - 1.568
     - under 0.001
     - met
     - 1.1910 to 1.2067
   * - tt, 1.98 V
     - 0.893
     - met
     - 11.9
     - 1.925
     - under 0.001
     - met
     - 1.1924 to 1.2075
   * - ss_cold, 1.62 V
     - 0.124
     - missed by 36 mV
     - 12.8
     - 1.579
     - under 0.001
     - met
     - 1.1830 to 1.1998
   * - ss_cold, 1.98 V
     - 0.526
     - met
     - 12.1
     - 1.936
     - under 0.001
     - met
     - 1.1873 to 1.2008
   * - ss_hot, 1.62 V
     - 0.598
     - met
     - 12.3
     - 1.562
     - 0.001 (0.01 of 11.3 uA)
     - met
     - 1.1937 to 1.2104
   * - ss_hot, 1.98 V
     - 0.991
     - met
     - 11.8
     - 1.918
     - 0.002 (0.02 of 11.3 uA)
     - met
     - 1.1950 to 1.2111
   * - ff_cold, 1.62 V
     - 0.363
     - met
     - 12.6
     - 1.576
     - under 0.001
     - met
     - 1.1882 to 1.2020
   * - ff_cold, 1.98 V
     - 0.759
     - met
     - 12.0
     - 1.933
     - under 0.001
     - met
     - 1.1898 to 1.2029
   * - ff_hot, 1.62 V
     - 0.842
     - met
     - 12.2
     - 1.440
     - 0.112 (1.64 of 14.7 uA)
     - met
     - 1.1951 to 1.2151
   * - ff_hot, 1.98 V
     - 1.232
     - met
     - 11.7
     - 1.790
     - 0.174 (2.56 of 14.7 uA)
     - met
     - 1.1963 to 1.2172

The first cut gave ea 0.113 V at the low end, and at ff_hot and 1.98 V a gate of 1.837 V with
a no-load output of 1.493 V. The high end now holds at every corner and supply, and the low end
misses only at ss_cold and 1.62 V, by 36 mV for the mean circuit. It was 34 mV on the
schematic before the layout, with the mirrors at ratios 11 and 9.6 (Zout ratio and outer loop
on the extracted blocks). With the blocks extracted, the 30 mismatch samples of ss_cold and
1.62 V keep the output at 1.1658 V at mean less 3 sigma, so vout_low is met there, and I13
has a sigma of 2.4 uA about a mean of 12.6 uA.

On the schematic before the layout, the 30 mismatch samples of the same points (``signoff sim
signoff/citron_rail.toml dc --corner CORNER --at vdd=1.62,1.98 --samples 30``) gave a sigma of I13 near 2.3 uA (18 %) at every
corner. At the high end the output stayed within the band for every sample, with vout_high at
1.2329 V at ff_hot and 1.98 V. At the low end, sample 5 at ss_cold and 1.62 V carries I13 of
18.0 uA, its ea reaches 0 V at 50 mA and the output collapses, so vout_low reads 0.215 V there.
The other 29 samples give 1.153 V at mean less 3 sigma. The low-end inequality therefore fails
with I13 at its 3 sigma high, and I13's sigma is the open lever (it is set by the mirror devices
M11, M12, M14 and M15 and by the bias currents, so M11 and M14 cannot be enlarged alone).

3. Levers
---------

The levers below were priced, with the first-cut amplifier, on the ``dc`` points above, ``zout`` at tt and ``lte_loop`` at
ss_cold with no load. The figures come from copies of the testbench decks with the cell edited,
rerun with ngspice in the run folder, and each row adds to the one above.

.. list-table::
   :header-rows: 1

   * - Change
     - ea, ss_cold (V)
     - Leakage ratio, ff_hot 1.98 V
     - zout ratio
     - Local margin (deg)
   * - first cut
     - 0.113
     - 10.2
     - 0.249
     - 36.3
   * - M13's n-well on ea, pass 45 mm at L 0.22
     - 0.163
     - 0.474
     - 0.289
     - 48.1
   * - divider current doubled
     - 0.163
     - 0.290
     - 0.289
     - 48.1
   * - M15 ratio 9.6
     - 0.144
     - 0.185
     - 0.277
     - 47.4
   * - and pass 54 mm
     - 0.156
     - 0.222
     - 0.294
     - 47.2
   * - M15 ratio 9.6, M13 W 200, R3 27.5 kOhm (kept)
     - 0.126
     - 0.148
     - 0.243
     - 45.0
   * - M15 ratio 14, R3 30.5 kOhm
     - 0.172
     - 0.439
     - 0.276
     - 45.4

The body tie moves about 70 fF of source junction from M13's own terminals to between the
gate and ea, so ea follows the gate more and the zout ratio rises by about 0.03 (removing only
that junction in a trial run gave 0.270 against 0.290). Every lever that recovers the zout
ratio (R3, a narrower M13) costs ea at the low end, and every lever that lowers I13 at the
bottom costs the high end and the false-state margin. With the zout limit held, the low end
misses by 34 mV for the mean circuit. A gate pull-up that acts near the amplifier's ceiling
was not built.

4. False state
--------------

With M13 off, M15 could hold the gate low against M12 and leave the output near VIN. The
``false_state`` testbench holds ea at VIN, sweeps the gate from 0 to VIN - 0.1 V and prints the
least M12 less M15 current, with M13's own leakage added back because at ff_hot the lvt device
still conducts a few uA there. Mean devices give 5.7 uA (ss_cold), 6.6 uA (tt), 6.9 uA
(ss_hot), 5.9 uA (ff_cold) and 7.2 uA (ff_hot) at the corner's own supply
(``signoff sim signoff/citron_rail.toml false_state --corner CORNER --samples 0``). With M15 at
its first ratio of 12.8 the margin at ff_hot was 3.8 uA.

5. Whole regulator
------------------

The rows that the window sets were first rerun on the kept buffer with the first-cut amplifier,
schematic, mean devices
(``signoff sim signoff/citron_rail.toml load_step --corner CORNER --at esr=0`` and ``iq --corner
tt --at iload=0.05``). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - First cut
     - Now
   * - ``load_step`` ff_hot, settled error, undershoot (mV)
     - 293, 304
     - 29.3, 48.7
   * - ``load_step`` ss_hot, undershoot (mV)
     - 38.3
     - 34.6
   * - ``load_step`` tt, settled error, undershoot (mV)
     - 13.9, 33.7
     - 9.9, 31.0
   * - ``iq`` tt, 50 mA (uA)
     - 70.1
     - 75.3

The false-state row holds every one of 30 samples at ff_hot (least 4.86 uA) and ss_cold (least
2.06 uA) at 1.62 and 1.98 V
(``signoff sim signoff/citron_rail.toml false_state --corner CORNER --at vdd=1.62,1.98 --samples 30``).
The other corners were run with mean devices only.

With the present amplifier joined, every corner and both ESR values give an undershoot of at
most 38.2 mV (ff_hot, ESR 0) and a settled error of at most 16.8 mV (ss_cold), and the outer
loop keeps at least 47.6 deg (ss_hot, 50 mA, ESR 0), from ``signoff sim
signoff/citron_rail.toml load_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at esr=0,0.01``
and the same for ``loop`` at 1, 10 and 50 mA. The false-state row holds every one of 30 samples
at every corner and both supplies, least 2.06 uA at ss_cold and 1.98 V.

6. Low end at I13's 3 sigma high
--------------------------------

With the pass device at L 0.15 and 30.6 mm the gate needed at ss_cold, 1.62 V and 50 mA is
0.610 V. The low end holds when both inequalities below hold with I13 at its mean plus 3 sigma
over the 30 samples of the ``dc`` testbench.

* (a) ea = gate - Vsg13 at or above the amplifier's floor of 0.16 V, taken from a straight-line
  fit of ea on I13 over the samples.
* (b) gate at or above I13 x R3 + 4 Ut, with R3 at ss_cold taken as the mean of N2 over I13
  and 4 Ut as 80.4 mV at -40 C.

The table below gives both from the sign-off run at commit 574574a (``signoff run
signoff/citron_rail.toml`` under ``.ci/run``), with the error amplifier, LTE buffer and bias
mirrors extracted. The changes that brought them here, and the levers priced on the way, are in
*Low end of the gate window at I13's 3 sigma high*.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - I13, mean and sigma (uA)
     - 13.40, 1.51
   * - I13 at 3 sigma high (uA)
     - 17.94
   * - R3 at ss_cold (kOhm)
     - 25.70
   * - Gate, mean (V)
     - 0.6101
   * - (a) ea at I13's 3 sigma high (V)
     - 0.196, 36 mV over 0.16 V
   * - (b) I13 x R3 + 4 Ut (V)
     - 0.541, 69 mV under the gate

The table below gives the output band at every corner and supply from the same run, with ea
and I13 at 50 mA as mean and sigma of the 30 samples.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - ea (V)
     - I13 (uA)
     - vout_low, mean less 3 sigma (V)
     - vout_high, mean plus 3 sigma (V)
   * - tt, 1.62 V
     - 0.647, 0.006
     - 11.29, 1.20
     - 1.1776
     - 1.2233
   * - tt, 1.98 V
     - 1.075, 0.006
     - 10.52, 1.20
     - 1.1799
     - 1.2258
   * - ss_cold, 1.62 V
     - 0.219, 0.008
     - 13.40, 1.51
     - 1.1700
     - 1.2128
   * - ss_cold, 1.98 V
     - 0.639, 0.006
     - 12.59, 1.51
     - 1.1729
     - 1.2144
   * - ss_hot, 1.62 V
     - 0.726, 0.006
     - 10.58, 1.04
     - 1.1795
     - 1.2250
   * - ss_hot, 1.98 V
     - 1.139, 0.006
     - 9.96, 1.04
     - 1.1812
     - 1.2256
   * - ff_cold, 1.62 V
     - 0.518, 0.007
     - 12.91, 1.51
     - 1.1752
     - 1.2166
   * - ff_cold, 1.98 V
     - 0.972, 0.006
     - 11.85, 1.50
     - 1.1782
     - 1.2193
   * - ff_hot, 1.62 V
     - 1.067, 0.006
     - 9.82, 1.03
     - 1.1839
     - 1.2262
   * - ff_hot, 1.98 V
     - 1.515, 0.006
     - 8.99, 1.02
     - 1.1867
     - 1.2306

The table below gives the supply rejection at 10 kHz and 50 mA at each corner's own supply,
with mean devices, from the same run.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - psr (dB)
   * - tt, 1.8 V
     - 49.9
   * - ss_cold, 1.62 V
     - 38.2
   * - ss_hot, 1.62 V
     - 51.2
   * - ff_cold, 1.98 V
     - 46.5
   * - ff_hot, 1.98 V
     - 47.4

Both ends of the output band are met at every corner and supply: ``vout_low`` at least
1.1698 V (ss_cold, 1.62 V) against 1.164 V, and ``vout_high`` at most 1.2308 V
(ff_hot, 1.98 V) against 1.236 V, where the ceiling clamp holds the no-load end. The
supply rejection is at least 38.2 dB, at ss_cold.

7. Ceiling clamp trip window
----------------------------

The ceiling clamp compares ea with a level set under VIN by its 2 uA sink through a 41.7 kOhm
strip in the source of the reference side of an NMOS pair, whose gate is on VIN. The trip is
ea at which the detector's output X is mid-swing. The window is one inequality at every corner
and supply: the trip must lie under the amplifier's ceiling (VIN - 0.12 V), and over ea with no
load wherever the pass device leaks less than the divider draws with ea at that ceiling. At
ff_hot it leaks more, the clamp must act there, and the upper side alone applies. The
``clamp`` testbench prints both sides, and the project row ``clamp_window`` holds the lesser at
mean less 3 sigma over 30 samples.

The table below gives the window from the same sign-off run: the trip under VIN, both sides as
means of the 30 samples, the window at mean less 3 sigma, and the pass leakage with ea at the
ceiling against the divider's current.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Trip under VIN (V)
     - Under the ceiling (mV)
     - Over no-load ea (mV)
     - Window, mean less 3 sigma (mV)
     - Leakage at the ceiling, divider (uA)
   * - tt, 1.62 V
     - 0.220
     - 100.0
     - 124.5
     - 87.7
     - 0.2, 7.39
   * - tt, 1.98 V
     - 0.218
     - 97.5
     - 67.8
     - 46.3
     - 0.7, 7.39
   * - ss_cold, 1.62 V
     - 0.210
     - 90.4
     - 668.8
     - 75.8
     - 2.4, 6.69
   * - ss_cold, 1.98 V
     - 0.207
     - 87.4
     - 624.2
     - 72.8
     - 4.7, 6.69
   * - ss_hot, 1.62 V
     - 0.250
     - 130.3
     - 39.4
     - 20.3
     - 2.1, 6.42
   * - ss_hot, 1.98 V
     - 0.247
     - 126.5
     - 31.7
     - 12.6
     - 4.7, 6.42
   * - ff_cold, 1.62 V
     - 0.188
     - 67.6
     - 396.3
     - 54.5
     - 0.0, 8.70
   * - ff_cold, 1.98 V
     - 0.186
     - 65.8
     - 312.9
     - 52.9
     - 0.0, 8.70
   * - ff_hot, 1.62 V
     - 0.200
     - 80.1
     - -2.4 (not applied)
     - 69.1
     - 372.9, 8.34
   * - ff_hot, 1.98 V
     - 0.199
     - 78.3
     - -27.7 (not applied)
     - 67.4
     - 968.7, 8.34

The window is met at every corner and supply, least 12.3 mV at mean less 3 sigma
(ss_hot, 1.98 V). At ss_hot the trip lies only 32 to 39 mV over the no-load ea, and there
the shunt already sinks about 16 uA with no load (``signoff sim signoff/citron_rail.toml clamp
--corner ss_hot --at vdd=1.62 --at loads=1 --samples 0``). The loop then crosses near 4 kHz
with 56.6 deg of margin, which the ``phase_margin`` row holds.

The gate pull-up returns through M13 and R3. With no load, where the detector can be on, the
gate stands at least 0.50 V over (I13 at its 3 sigma high + the full pull-up) x R3 + 4 Ut at
every corner and supply, least at ss_cold, 1.62 V (gate 1.090 V against 0.585 V). The
pull-up, 5.4 to 9.6 uA with ea at VIN, keeps the false state away. M12 and the pull-up less
M15, with M13 off, is at least 7.19 uA at mean less 3 sigma (ss_cold, 1.62 V).
