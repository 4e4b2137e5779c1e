.. ----------------------------------------------------------------------------
.. low_end_window.rst  low end of the gate window at I13's 3 sigma high
.. ----------------------------------------------------------------------------

Low end of the gate window at I13's 3 sigma high
================================================

1. Design
---------

At ss_cold, 1.62 V and 50 mA the pass device needs a gate of 0.564 V, and two inequalities
bound the low end there, both with I13 at its 3 sigma high (mean plus 3 sigma over the 30
samples of the ``dc`` testbench).

* (a) ea = gate - Vsg13 must stay at or above the amplifier's floor of 0.16 V. The supply
  rejection rises about 2 dB for every 10 mV that ea gains over 0.13 V.
* (b) M13's drain must stay under its source, so the gate must be at least
  I13 x R3 + 4 Ut, with R3 at its ss_cold value (4 Ut is 80.4 mV at -40 C).

On main at commit 3cb3e30 I13 is 12.30 uA with a sigma of 2.41 uA (19.6 %), so (b) needs a
0.668 V gate against 0.564 V. I13 is I12 - I15, and its spread comes mostly from the small
reference devices M11 and M14 (*Mismatch spread of M13's current*).

The kept circuit makes four changes in the LTE buffer, in the schematic and the layout
together (commits bc2bfc9 and a1ee63c).

* M11 is four strings of two W 2.1 L 0.35 fingers in series, drawn as one 8-finger row whose
  odd strips are the string midpoints. It has four times the area of the two fingers it
  replaces, at the same bias current, and its gate sits behind Rc1, so the coupling does not
  see it.
* M14 is two strings of two W 1.5 L 0.75 fingers, drawn the same way in a 4-finger row.
* M12 has 23 fingers in place of 24, which keeps the buffer's current at tt within 0.2 uA
  of main's.
* M13 is W 300 (two rows of 30 fingers of W 5) in place of W 200, and R3 is four strips of
  24.2 um (23.4 kOhm at tt, 25.7 kOhm at ss_cold) in place of 28.5 um.

2. Results
----------

Every figure below comes from ``signoff sim signoff/citron_rail.toml`` on the plain extraction
(``make layout plain-mim``, then ``-D plain_error_amp=$PWD/build/extracted_plain/error_amp.spice
-D plain_lte_buffer=$PWD/build/extracted_plain/lte_buffer.spice``), with the error amplifier,
LTE buffer and bias mirrors extracted and the other blocks from their schematics. The table
below compares main with the kept circuit at commit a1ee63c. The mismatch figures come from
``dc --corner ss_cold --at vdd=1.62 --samples 30 -j 2``, and the others from mean devices with
``psr --corner ss_cold --at iload=0.05``, ``zout --corner tt``, ``loop --corner ff_cold --at
iload=0.05 --at esr=0``, ``iq --corner tt --at iload=0.05`` and ``lte_loop --corner ff_cold``
(least of its five loads).

.. list-table::
   :header-rows: 1

   * - Figure
     - Main, 3cb3e30
     - Kept, a1ee63c
   * - I13 mean and sigma at ss_cold (uA)
     - 12.30, 2.41 (19.6 %)
     - 13.95, 1.64 (11.7 %)
   * - I13 at 3 sigma high (uA)
     - 19.53
     - 18.87
   * - R3 at ss_cold, N2 over I13 (kOhm)
     - 30.06
     - 25.71
   * - ea, mean of 30 samples (V)
     - 0.169
     - 0.182
   * - (a) ea at I13's 3 sigma high (V)
     - 0.118, short by 42 mV
     - 0.154, short by 6 mV
   * - (b) I13 x R3 + 4 Ut against the 0.564 V gate (V)
     - 0.668, short by 104 mV
     - 0.565, short by 1 mV
   * - ``psr`` at ss_cold, 50 mA (dB)
     - 32.81
     - 35.31
   * - ``zout`` ratio at tt
     - 0.204
     - 0.236
   * - ``loop`` margin at ff_cold, 50 mA, ESR 0 (deg)
     - 50.27
     - 47.08
   * - ``loop`` margin at ss_cold, 50 mA, ESR 0 (deg)
     - 49.36
     - 45.61
   * - ``lte_loop`` margin at ff_cold (deg)
     - 60.82
     - 62.52
   * - ``iq`` at tt, 50 mA (uA)
     - 86.28
     - 86.51

Ea at the 3 sigma high is read from a straight-line fit of ea on I13 over the 30 samples
(slope -5.6 mV/uA), and R3 as the mean of N2 over I13. The same run with ``--samples 300``
gives I13 13.73 uA with a sigma of 1.45 uA (10.6 %), (a) 0.158 V, short by 2 mV, and (b)
0.545 V, 19 mV under the gate. The supply rejection meets its 35 dB
limit, short of the 38 dB aimed at. The zout ratio meets its 0.25 limit and the outer margin
its 45 deg limit, but both miss the room asked of them (0.23 and 48 deg). Over 30 samples
both inequalities miss by a few millivolts at the 3 sigma high, and over 300 samples (a)
misses by 2 mV.

3. Attempts
-----------

The levers were priced first on copies of the plain extraction of main, edited for each trial
(fingers removed, strings or copies of M13's fingers added, R3's strips shortened), beside a
schematic edited to match, because signoff refuses an extraction that does not match the
schematic. The table below lists them with the same commands as section 2 (mean devices for
ea and I13 unless a sigma is given). The strings are named by the number of strings and the
fingers in each.

.. list-table::
   :header-rows: 1

   * - Trial
     - I13 at ss_cold (uA)
     - ea (V)
     - zout ratio
     - Other figures
   * - M11 4 x 2
     - 15.57, sigma 1.53
     - 0.141
     - 0.192
     -
   * - M11 4 x 2, M14 2 x 2, M12 21
     - 11.65, sigma 1.43
     - 0.174
     - 0.235
     -
   * - the same, M12 19
     - 9.54, sigma 1.34
     - 0.188
     - 0.298
     - psr 36.6 dB, margin 48.11 deg, iq 82.36 uA
   * - R3 x 0.85 alone
     - 12.6
     - 0.174
     - 0.219
     -
   * - M11 4 x 2, M14 2 x 2, M12 21, M13 W 300
     - 11.37
     - 0.191
     - 0.249
     -
   * - the same, M13 W 400
     - 11.37
     - 0.201
     - 0.268
     -
   * - M11 4 x 2, M14 2 x 2, M12 22, R3 x 0.85, M13 W 300
     - 12.47
     - 0.189
     - 0.248
     -
   * - the same, M12 23 (kept sizes)
     - 13.85, sigma 1.46
     - 0.182
     - 0.232
     - psr 35.30 dB, margin 48.59 deg, iq 86.51 uA, (a) -1.4 mV, (b) +14.8 mV
   * - the same, M11 6 x 3
     - 14.61, sigma 1.30
     - 0.178
     - 0.230
     - (a) -3.6 mV, (b) +7.7 mV
   * - the kept sizes, M14 single
     - 14.57, sigma 1.50
     - 0.178
     - 0.230
     - (a) -7.0 mV, (b) -7.5 mV

The outer margin at ff_cold was split over the kept changes on the same trial netlists. The
strings with M12 at 23 give 50.95 deg and a zout ratio of 0.204, so they cost nothing there.
R3 at 0.85 takes 0.55 deg and adds 0.015 of ratio, and M13 at W 300 takes 1.85 deg and adds
0.014 of ratio. At ss_cold the same split gives +1.1, -0.9 and -3.3 deg, and the drawn
circuit keeps 45.61 deg there, the least over the corners at 50 mA and ESR 0 (*Outer margin
with M13 at W 300*).

The kept sizes were then drawn. M13 as one row of 40 fingers of W 7.5 gave 5 mV less ea, a
sigma of 1.85 uA (one sample at 19.3 uA) and psr 34.56 dB (commit bc2bfc9). Two rows of 30
fingers of W 5 gave the figures of section 2, and cost a further 1.5 deg of outer margin over
the trial, which did not carry the larger n-well on ea.

4. Findings
-----------

Every lever that lowers I13 or R3 for the low end costs zout ratio, and so outer margin at
ff_cold. The output impedance goes about as 1 / (gm13 (gm12 + gm15) R3), and in weak inversion
that is 1 / ((I12 + I15) N2) up to the gm/Id of the devices, while (b) caps N2 at
(0.564 - 4 Ut) / (1 + 3 sigma / I13). Only a smaller relative spread of I13 raises N2's
ceiling at a given current, and strings of the reference devices are the only lever found
that lowers it without gate load on gp or gn or quiescent current.

The strings do not carry the same current over the corners as the single fingers. Against
M12's L 0.35 fingers, M11's strings behave as a longer device and give M12 about 5 % more
current at tt and 11 % more at ss_cold (*Strings in the LTE mirrors move I13 with the
corner*). The extra 1.4 uA at ss_cold works against the low end.

The sigma over 30 samples moves with the draw. The kept sizes gave 1.46, 1.85 and 1.64 uA on
the trial netlist and the two drawn versions, whose devices draw in a different order
(*Spread of a 30-sample sigma*). A margin of a few millivolts in (b) is within that spread.

5. Other rows
-------------

The same circuit meets ``vout_low`` at every corner and supply (least 1.1725 V at ss_cold,
1.62 V) and ``psr`` at every corner (least 35.3 dB at ss_cold), as *Pass gate window*,
section 6, lists. The lower M13 shift raises the no-load end at ff_hot, 1.98 V, from 1.2861
to 1.3255 V with mean devices, which the ceiling clamp must hold. The smaller spread of the
mirrors also lifts the false-state margin (M12 less M15 with M13 off, mean less 3 sigma) to
2.39 uA at worst (ff_cold, 1.98 V, mean 5.74 uA, sigma 1.12 uA), against -0.91 uA on main
(``signoff sim signoff/citron_rail.toml false_state --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--at vdd=1.62,1.98 --samples 30 -j 2``). The load step at ss_cold and ESR 0 gives an undershoot
of 28.3 mV and a settled error of 12.3 mV. At ff_hot and ESR 0 it starts from the no-load
output of 1.3255 V (1.2861 V on main), so it reads 141.6 mV of undershoot and 125.5 mV of
settled error against 102.6 and 86.1 mV on main, both far over their limits until the
ceiling clamp holds the no-load output (``signoff sim signoff/citron_rail.toml load_step
--corner ss_cold --at esr=0`` and the same at ff_hot, main's buffer from a copy of its
extraction). The load step at the other corners and ESR value, and the outer loop at ff_cold,
ff_hot and tt at loads under 50 mA and at ESR 10 mOhm, were not rerun. The comparison follower of the ``zout``
testbench still carries 24.65 uA against the buffer's 26.87 uA, as on main.

6. Kept circuit
---------------

The figures above compare the buffer with a plain follower at 24.65 uA while the buffer draws
26.87 uA. At equal current, and with the follower at M13's width, the ratio for M13 at W 300
is 0.267, over the 0.25 limit (*Buffer comparison at unequal current*). M13 went back to W 200,
drawn as two rows of 20 fingers, and the low end was taken up by the pass device instead. At
L 0.15 and 30.6 mm, the W/L of the former 45 mm at L 0.22, its gate at ss_cold, 1.62 V and
50 mA is 0.610 V, 46 mV over the L 0.18 device, and the speed-up capacitor across the divider
pays for the outer margin (*Outer margin lost to the divider's input pole*). The strings in M11
and M14, M12 at 23 fingers and R3 at 23.4 kOhm are kept.

The table below gives both inequalities for the kept circuit at commit 1c0a52c, from the same
``dc`` run over 30 samples (plain extraction).

.. list-table::
   :header-rows: 1

   * - Figure
     - Kept circuit
   * - I13, mean and sigma (uA)
     - 13.41, 1.51 (11.3 %)
   * - I13 at 3 sigma high (uA)
     - 17.94
   * - R3 at ss_cold (kOhm)
     - 25.69
   * - Gate (V)
     - 0.6101
   * - (a) ea at I13's 3 sigma high (V)
     - 0.196, 36 mV over 0.16 V
   * - (b) I13 x R3 + 4 Ut (V)
     - 0.541, 69 mV under the gate
   * - ``psr`` at ss_cold, 50 mA (dB)
     - 38.2
   * - ``zout`` ratio at tt, follower at equal current and width
     - 0.228

Both inequalities now hold with room, and the supply rejection reaches the 38 dB aimed at.
