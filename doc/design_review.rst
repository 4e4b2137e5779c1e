.. ----------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their cover
.. ----------------------------------------------------------------------------

=====================================
citron-rail design review
=====================================

1. Findings
===========

The plan was reviewed against the specification by reviewers who had no part in it. Each
finding below was shown on a worked case. The table gives the case, its severity, the fix that
was taken and the test or run that now covers it. Figures quoted in the last column come from
the schematic, in the whole sign-off run (``signoff run signoff/citron_rail.toml``) unless a
single ``signoff sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Gate window at ss_cold, 1.62 V, 50 mA. A 5 mm pass device needs its gate near 0.46 V
       while a narrow lvt follower cannot bring it below 0.85 V.
     - blocks regulation at ss_cold
     - Window budgeted from the ss_cold end. Amplifier floor near 0.1 V, wide short lvt
       follower M13 (W 250, L 0.35), 36 mm pass device at L 0.18 whose gate is carried in
       the loop budget.
     - ``dc`` at ss_cold, 1.62 V, 50 mA prints gate 0.527 V, ea 0.126 V, tail 0.337 V and a
       lowest output of 1.1831 V for the mean circuit. One mismatch sample there still
       collapses (row vout_low, listed), analysed in Pass gate window
   * - 2
     - Loop at ff_cold, 50 mA, ESR 0. Crossover can reach 5 MHz, and above the ESL resonance
       the loop gain can cross 0 dB again between 10 and 50 MHz.
     - risks phase margin
     - Loop budgeted at ff_cold, 50 mA, ESR 0. Every 0 dB crossing is judged.
     - ``loop`` at every corner, load and ESR (least 47.6 deg at ss_hot, 50 mA, ESR 0);
       ``citron.loop`` tests with three crossings above a resonance
   * - 3
     - A phase wrapped to +-180 deg misreads a crossing above resonance as a failure, or passes
       the wrong crossing.
     - risks phase margin
     - Phase unwrapped from DC, least margin over every crossing.
     - ``citron.loop`` tests: one- and two-pole loops, three crossings, garbled and missing
       input
   * - 4
     - A zout ratio of exactly 0.25 at 1 + K = 10, raised by the pass-gate load. Coupling
       resistor parasitics erode the coupling at 1 MHz.
     - blocks buffer_zout_ratio
     - 1 + K of at least 15, Cc of at least 0.5 pF with Rc near 3 MOhm, gate pole sized
       against the real gate.
     - ``zout`` on the real pass gate prints both impedances and the ratio (0.246 at tt, both
       cells driven by the error amplifier)
   * - 5
     - The load error of the mirror OTA runs one way. A divider of exactly 2 cannot centre it,
       and the error sum reaches 42 mV against 36 mV.
     - risks the output accuracy rows
     - Divider of 61 over 60 units of one resistor; offset and line rejection budgeted as own
       lines.
     - ``dc`` prints ``load_reg_mv``; rows vout_low and vout_high at every corner with 30
       samples. vout_high is met (1.2329 V at ff_hot), and vout_low misses at ss_cold,
       1.62 V through one sample (listed)
   * - 6
     - The supply rejection estimate omitted the buffer's loss and the pass device's output
       resistance.
     - risks psr at the worst corner
     - Rejection budgeted with both terms. Amplifier output follows VIN through a long NMOS
       and short PMOS output pair.
     - ``psr`` at every corner, with 10 kHz, 100 kHz and 1 MHz figures (55.6 to 73.6 dB,
       except 25.5 dB at ss_cold, listed)
   * - 7
     - The comparison follower had no bias port, so its current could not be equal by
       construction.
     - risks buffer_zout_ratio
     - Port ``ib`` on ``source_follower``, fed from ``bias_mirrors`` and scaled to the LTE
       buffer's whole current.
     - ``zout`` prints both cells' supply currents
   * - 8
     - A modest tail-mirror slip cannot move undershoot past 40 mV, so the planted fault
       would not be caught.
     - fault not caught
     - The fault is a 4x tail cut, aimed at the row that a run shows it fails.
     - Planted fault ``fault_tail_cut`` (tail units XM5A to XM5F at W 2.5 in the schematic
       and the layout) fails undershoot at four corners with ESR 0: 61.5 mV at tt, 62.2 mV
       at ss_hot, 51.6 mV at ss_cold and 48.4 mV at ff_cold, with 37.7 mV at ff_hot, with
       the three blocks extracted (``signoff sim signoff/citron_rail.toml load_step --corner
       CORNER --at esr=0`` on the patched copy at commit 574574a). With the divider's speed-up
       capacitor the outer margin stays over 45 deg under the cut, so the fault is aimed at
       the undershoot (*Tail-cut fault no longer fails the outer margin*). The model's
       amplifier pole f2 moves with it, from 102 to 54 kHz at tt and no load and from 205 to
       98 kHz at ff_hot (``signoff sim signoff/citron_rail.toml model --corner tt,ff_hot`` on
       the healthy and the patched copy, before the speed-up capacitor)
   * - 9
     - Amplifier tail at ss_cold, 1.62 V. The pair leaves 0.13 to 0.38 V, so a stacked cascode
       tail does not fit.
     - risks psr and undershoot at ss_cold
     - One low-Vdsat tail device, pair bulks on the common source.
     - ``dc`` at ss_cold prints ``tail_vsd_v``; ``error_amp`` block bench prints the headroom
   * - 10
     - Start-up at ff_hot with a 10 us ramp. The pass device is fully on during the ramp and
       the peak may reach 1.27 V.
     - risks startup_peak
     - Start-up runs from every node at 0 V, and from an operating point with the reference
       already up. An RC soft start on the reference is the planned fix if the peak misses.
     - ``startup`` at every corner. The soft start holds the peak to 1.205 V (ff_hot)
   * - 11
     - Behind 0.1 Ohm the VIN pin never reaches 1.62 V at the slow corners, and a failed
       measure keeps its old value.
     - wrong start-up figure
     - The clock starts when the source ramp passes 1.62 V, computed from the deck's own
       parameters. The bench fails when VOUT never enters and stays in the 3% band.
     - ``startup`` at ss_cold and ss_hot
   * - 12
     - Readings taken at or after no load are not settled, and the VIN current less 50 mA is
       within the simulator tolerance of 90 uA.
     - risks quiescent_current and regulation
     - The no-load level is read before the first step, quiescent current from the ground
       return, and every bench fails unless the output drifts under 0.5 uV/us.
     - ``iq`` at every load (74.1 to 75.7 uA at tt); ``load_step`` at every corner, whose
       50 mA level is read at 680 to 699.9 us because ss_cold settles slowly

2. Review of the revision after the first cut
=============================================

The revision of the plan after the first cut (measured gate window, accuracy, the LTE buffer's
own loop and its probe, start-up) was read by one reviewer who had no part in it, working by
hand arithmetic from the first cut's netlists and records. The findings and their cover are
given below. Figures in the last column come from the schematic, in ``signoff sim`` runs of
each testbench at every corner that its row names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Low end of the gate window with a pass length of 0.20 um at ss_cold, 1.62 V, 50 mA. The
       gate must reach 0.523 V, so ea would sit at 0.072 V, while 35 dB of supply rejection
       needs ea near 0.16 V, where the output device's conductance is still near 1/ro.
     - blocks psr and vout_low at ss_cold
     - Each end of the window written as one inequality with I13 at its 3 sigma extremes.
       M13's n-well on ea, pass length and width chosen together, the divider current and
       the M12 to M15 ratio weighed at both ends.
     - ``dc`` at every corner and supply prints ea, the gate, N2 and I13 at 50 mA and at no load,
       and ``ceiling`` the gate ceiling with its leakage over the divider current. Both
       inequalities are tabled in Pass gate window, with the three blocks extracted. The high
       end holds at every corner. The low end misses at ss_cold, 1.62 V, where psr reads
       24.9 dB (listed)
   * - 14
     - The buffer's own loop cannot be bought back by moving current into M13, because the
       zout ratio and the local crossover both follow gm13 K. At a ratio of 0.2 the first
       cut would keep about 33 deg.
     - blocks lte_loop_margin with buffer_zout_ratio
     - The lever was dropped. The local loop is budgeted at its crossover and its margin is
       sought in the lags there (ea following the gate, the N2 pole, the mirror gate loads).
     - ``lte_loop`` at every load and corner with the real amplifier on ea, least 58.5 deg
       (ss_cold, no load), with ``zout`` at 0.246 at tt
   * - 15
     - The kit's coefficients give 2.54 mV for the lvt pair and 2.6 to 3.3 mV for the lvt fold
       mirror, 22 to 25 mV at the output against about 18.6 mV allowed. I13 = I12 - I15 has a
       sigma near 21%, so a low sample starves M13 at the ff_hot ceiling.
     - risks vout_low and vout_high at every corner
     - Mismatch allocated from the kit's coefficients, pair and fold mirror enlarged and
       checked against the outer margin, M11 and M14 sized for sigma(I13) under 5%.
     - ``make mismatch`` records each group's output sigma (Output spread by mismatch group).
       The 3 sigma spread of ``dc`` at tt is 17 mV over 30 samples. I13's sigma is 18 %,
       not under 5 %, and sets vout_low at ss_cold (listed)
   * - 16
     - The plan put ``n2c`` on the lower plates of the couplings. In the kit ``c0`` is the
       top plate, and the kit's LVS setup does not permute the MIM's terminals.
     - risks lte_loop_margin and LVS
     - Terminals named rather than described: ``n2c`` on ``c0``, ``gp`` and ``gn`` on
       ``c1``, alike in the cell, the testbenches and the fault patch.
     - ``lte_buffer`` ports ``n2`` and ``n2c``, joined in ``citron_ldo``, with the Tian probe
       in the ``lte_loop`` testbench. The planted fault ``fault_cc1_plate`` moves Cc1's
       ``c0`` to ``vss`` in the schematic and the layout alike and fails buffer_zout_ratio.
       LVS of the drawn buffer refuses ``fault_mim_swapped``, one Cc1 unit drawn with its
       plates exchanged (``signoff run signoff/lte_buffer.toml``)
   * - 17
     - A soft start on the amplifier's bias cannot lower the start-up peak. The gate stays
       low until VOUT reaches 1.2 V, and the peak is what VIN adds while M12 lifts the gate.
     - risks startup_peak
     - The soft start acts on the amplifier's target and resets from what is present while
       VIN is 0.
     - ``startup`` at every corner from both initial states (peak 1.205 V at ff_hot, start-up
       62.4 us at ss_cold)

3. Second reading of the plan
=============================

A second reading of the plan raised the cases below. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The LTE buffer's own loop (M13, N2, M12 and M15 around the pass gate) is closed inside
       the sense-line probe, so a buffer that rings leaves the outer margin untouched.
     - risks stability
     - A second probe between N2 and both coupling capacitors, held to 45 deg at every load
       and corner with the real pass gate and the real amplifier on ea. M13 was narrowed,
       R3 lowered to 22 kOhm and the mirrors shortened.
     - ``lte_loop`` with the real error amplifier driving ea, row lte_loop_margin of the
       project's own configuration, least 58.5 deg (ss_cold, no load)
   * - 19
     - A soft start on the reference does nothing when the reference is up before VIN, and a
       bench starting every node at 0 V hides it.
     - risks startup_peak
     - The start-up bench also starts from an operating point with VIN at 0 V and the
       reference settled at 0.6 V, and reports the worse peak. Any soft start must reset
       while VIN is low.
     - ``startup``, both initial states, every corner. The soft start's switch holds the
       filter at 9.8 mV at ss_cold when the reference is up before VIN

4. Review of the drawn core
===========================

The landed design, with its three drawn blocks extracted, was read by a reviewer who had no part
in it and who also ran its testbenches on a copy. The two cases below came from those runs. The
figures in the last column are from the runs named there, on the circuit that holds the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The false state (M13 off, the gate held low by M15 against M12, the output near VIN) was
       judged on the least of 30 samples, which covers about 2 sigma. At ff_cold, 1.98 V the
       margin M12 less M15 has a mean of 4.90 uA and a sigma of 1.94 uA, so mean less 3 sigma
       is -0.91 uA.
     - risks a rail latched near VIN
     - The row is judged as mean less 3 sigma. A second row starts the whole regulator in the
       state and shows it recover. The mirror sizes that would hold M12 above M15 at 3 sigma
       each cost the zout ratio, the quiescent current or the supply rejection, so the state
       is left to a gate pull-up at the amplifier's ceiling, and the row stands in the pending
       list with its figure.
     - ``false_state`` at every corner and both supplies, 30 samples (-0.91 uA at ff_cold,
       1.98 V, listed); ``false_state_recovery`` at every corner and both supplies (gate up in
       4 to 9 us, output within 5 mV of its level after at most 0.6 ms into 1.2 kOhm)
   * - 21
     - The phase margin rested on two estimates. The 45 mm pass gate carried no fringe, and
       Magic's extraction lists a plate-to-plate capacitor beside every MIM device, which the
       kit's model already holds. With both corrected the margin at ff_cold, 50 mA, ESR 0 fell
       from 45.87 to 44.74 deg.
     - blocks phase_margin
     - One pass segment is drawn and extracted, and its gate fringe (2.256 pF to vin and 1.161
       pF to vout at 45 mm) is in the pass device's netlist. A lone MIM unit settles the double
       count (22.45 fF beside 502.4 fF), and a netlist without it stands beside the sign-off
       extraction. The amplifier's tail rose to 15.8 uA at tt with RD lowered to 223 kOhm and
       CD raised to 2.5 pF.
     - ``loop`` at every corner, load and ESR on both extractions (least 46.87 and 46.39 deg at
       ff_cold, 50 mA, ESR 0); ``load_step`` at ff_hot, ESR 0 (38.47 and 38.22 mV); *Pass gate
       fringe*; *MIM plate-to-plate capacitance counted twice*

5. Review of the revision after the drawn core
==============================================

The revision that holds the high end of the gate window apart, with a clamp at the
amplifier's ceiling, was read by a second reviewer who had no part in it, against the
specification, the plan and the landed records, by hand arithmetic only. The five cases below
are its findings. The figures in the last column come from the sign-off run of ``.ci/run`` at
the commit named in the README, on the circuit that holds the fix, unless a single ``signoff
sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Low end with I13 at its 3 sigma high (19.8 uA) and R3 at ss_cold (30.2 kOhm): N2
       reaches 0.60 V, above the 0.58 V gate that a shorter pass device needs, and M13's
       source is the gate, so the gate cannot follow ea down. A landed sample collapsed this
       way.
     - blocks psr, risks vout_low at ss_cold
     - A second low-end inequality, gate at or above I13 (3 sigma high) x R3 (ss_cold) + 4 Ut.
       M11 and M14 are strings of fingers with four and two times the area, which takes the
       sigma of I13 from 19 to 11 %, R3 is 23.4 kOhm at tt, and the pass device is 30.6 mm at
       L 0.15, at the W/L of the former 45 mm at L 0.22, which lifts the gate at ss_cold,
       1.62 V and 50 mA from 0.527 to 0.610 V.
     - ``dc`` at ss_cold, 1.62 V, 30 samples, printing N2, gate, ea and I13 at 50 mA; both
       inequalities in *Pass gate window*, section 6; ``psr`` and ``vout_low`` at every corner
   * - 23
     - A detector on one lvt threshold trips at a normal operating point: at ss_hot, 1.62 V
       with no load the loop holds ea 0.2 to 0.3 V under VIN, and M13 and the detector move
       together, so no setting is off at ss_hot and on at the ff_hot ceiling.
     - risks phase margin at ss_hot, light load
     - The ceiling clamp compares ea with a level a fixed voltage under VIN, set by its 2 uA
       sink through a 41.7 kOhm res_high_po strip in the source of an NMOS pair whose other
       gate is on VIN, so the two thresholds cancel. The window is one inequality at every
       corner and supply, judged at mean less 3 sigma.
     - project rows ``clamp_window`` (every corner and supply, 30 samples), ``clamp_idle`` at
       tt and ``clamp_active`` at ff_hot, from the ``clamp`` testbench; ``phase_margin`` at 0
       and 0.1 mA at every corner
   * - 24
     - A gate pull-up of a few times I15 (35 to 58 uA) returns through M13 and R3: at ss_hot,
       1.62 V with no load N2 would reach 1.52 V, above the gate, and ea would lose the gate.
       The false state needs only 0.9 uA.
     - risks phase margin and the output rows at light load
     - The pull-up is ten times the detector's diode and gives 8 to 10 uA with ea at VIN, so
       (I13 at 3 sigma high + the pull-up) x R3 + 4 Ut stays far under the gate at every
       point where the detector is on.
     - ``clamp`` prints the full pull-up current; ``dc`` at ff_hot and ss_hot, both supplies,
       no load, prints N2 and the gate; ``false_state`` at every corner, supply and sample
   * - 25
     - The detector's gain does not rise with its sink. With a 0.2 uA sink and 20 to 45 fF on
       X the pole at X is near 100 kHz, against about 190 kHz of crossover of the clamp's path
       at ff_hot, 1.98 V: about 17 deg of margin at a load between the listed ones.
     - risks phase margin at ff_hot, 0 to 1 mA
     - A 2 uA sink, and X loaded by a 4.5 MOhm resistor beside a PMOS diode, which keeps the
       copies off until X has fallen by a threshold. Its gain at the trip is 2 to 4 at the hot
       corners, under the 10 of the plan, and the margin is judged on the loop itself at the
       load where the detector is mid-swing, found by the ``clamp`` testbench's sweep (1.4 mA
       at ff_hot, 1.98 V).
     - project row ``clamp_loop_margin`` (ff_hot, both supplies, 0, 0.1 and 1.4 mA, both ESR,
       least 74.8 deg); ``phase_margin`` at every corner. By hand from the device sizes, not
       from a run, X's pole lies near 0.5 MHz with MX just conducting and the shunt's gate
       node's near 0.4 MHz at 1.56 mA, against 40 to 60 kHz of crossover with the clamp
       active at ff_hot, so both sit at least six times above it
   * - 26
     - A shorter pass device at equal gate area raises W/L 1.49 times and gm at ff_cold, 50 mA
       by about 13 %, which costs 3 to 4 deg of outer margin. A shunt sized at the ceiling
       saturates, because the gate at the trip point leaks several hundred microamps.
     - blocks phase margin, risks vout_high at ff_hot
     - The pass device keeps the W/L of the former device at L 0.15. A speed-up capacitor of
       about 2 pF across the divider's upper string cancels the divider's input pole and
       lifts the loop gain near crossover, which raises the least outer margin to about 56 deg
       and takes about 2 mV off the undershoot. The shunt is sized against the leakage
       that the L 0.15 device shows with ea at the ceiling at ff_hot, 1.98 V (0.98 mA), and
       sinks 1.56 mA there with no load.
     - ``loop`` at every corner, load and ESR (rows ``phase_margin`` and ``phase_margin_room``);
       ``dc`` at ff_hot, 1.98 V, 30 samples (``vout_high``); ``clamp`` prints the shunt
       current at every load

6. Review of the enable and current-limit plan
==============================================

The plan for the enable input and the current limit (Enable and current limit) was read by a
reviewer who had no part in it, against the requirements, before either block was built. A
second reviewer read the revised section 3 (the sense device on its source side) in the same
way. Both worked their cases on scratch decks of the schematic blocks with assumed sizes
where the plan gave none. Findings 27 to 34 are the first reading's, 35 to 40 the second's. The
figures in the last column come from the sign-off run of ``.ci/run`` at the commit named in
the README unless a single ``signoff sim`` run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - A W 1.2 sense device with its drain on a cascode at one Vsg over ground carries 4.0 to
       5.5 uA at 50 mA (ratio 9100 to 12600, not 25000), so a 4 uA reference trips the
       limiter at 29.8 to 50.4 mA with the output in regulation.
     - blocks the limiter off at 50 mA, and every 50 mA row
     - Sense device's drain on ``vout``, its source on VIN through a sense resistor, ratio
       taken from runs (Ground-referenced current sense at L 0.15).
     - ``limit_off_margin`` at every corner and both supplies (least 1.90, ff_hot at 1.98 V)
   * - 28
     - With the comparison node also driving the follower, the sense drain is pushed near VIN
       in a short and the sense device falls into triode. Short current 230 mA to 1.6 A over
       the corners, and a spread of 2.88 even with the drain pinned, wider than the 2.67 that
       75 to 200 mA allows.
     - blocks the short-circuit current
     - Sensing apart from the drive, on the source side.
     - ``short_current_min`` and ``short_current_max`` at every corner and both supplies
       (128.1 to 166.1 mA)
   * - 29
     - The reference branch flows at every load, so the limiter adds 4 uA at no load and 9 uA
       at 50 mA with the real sense current, 91.5 uA at tt.
     - blocks quiescent_current
     - The sense current goes to the load. Only the limiter's bias branches reach ``vss``.
     - ``quiescent_current`` at tt (84.4 uA at its worst load, the limiter about 1.9 uA)
   * - 30
     - Shutdown current at tt is 3.34 uA against 1 uA, the pass device's leakage with its gate
       at VIN.
     - blocks shutdown_current
     - None within the gate window: a longer pass device meets it but loses the supply
       rejection at ss_cold. Listed with three attempts.
     - ``shutdown_current`` at tt (3.57 uA, listed), ``shutdown_current_corners`` printed at
       every corner
   * - 31
     - At ff_hot the pass device leaks 1.36 mA with its gate at VIN, so a discharge device
       near 1 to 3 mA at 1.2 V leaves the open output at 0.11 to 0.33 V.
     - blocks the output discharge at ff_hot
     - MDS at W 24, L 0.18, sized against that leakage.
     - ``shutdown_output`` at every corner (53.4 mV at ff_hot, ``signoff sim
       signoff/citron_rail.toml shutdown --corner ff_hot``)
   * - 32
     - With the transmission gate open an ideal bias source lifts the ``ibias`` pin 0.76 V
       over VIN into MTP's drain junction, and the source keeps flowing. A W 1, L 1 gate
       drops 0.47 V while enabled at ss_cold.
     - risks the pin range and the shutdown figure
     - The testbenches model the bias source as a PMOS mirror output, whose current stops
       when the pin opens (pin at VIN, 0.46 nA at tt). Gate at W 4, L 0.15.
     - ``shutdown`` prints the pin's voltage and current; ``enable`` starts from the same
       source
   * - 33
     - The soft start's discharge switch, on 0.6 V of gate, leaves 0.38 V on the filter 2 us
       after a disable at ss_cold.
     - risks the reset on a short toggle
     - MDE, driven from ``off`` at VIN level (Soft start only partly reset by a short
       disable).
     - ``enable_toggle_time`` and ``enable_toggle_peak`` at every corner
   * - 34
     - At the real short-circuit currents the pass device's gm is 2.3 to 4.4 A/V, not 1 A/V,
       which would move the limiter's crossover past the gate pole.
     - risks the limiter's stability in a short
     - CL sized from the sense device's gm at the short's operating point.
     - The short rows, whose settled current varies by under 0.1 mA over the last 10 us; a
       voltage break at ``vc`` in a hard short at ss_hot and ff_cold, both supplies, gave
       55.5 to 69.5 deg at 0.35 to 0.42 MHz (scratch deck with a copy of the cell, not a
       project testbench)
   * - 35
     - An NMOS follower from ``vc`` onto ``ea`` cannot lift ``ea`` far enough at ff_hot, where
       the short needs ``ea`` at 1.13 to 1.69 V, so ``vc`` would have to exceed VIN. Short
       current 584 mA at 1.62 V and 864 mA at 1.98 V.
     - blocks the short-circuit current at ff_hot
     - ``vc`` drives MN3 into a 1 to 10 PMOS mirror onto ``ea``, which reaches within a
       saturation voltage of VIN (Limiter follower onto ea short of headroom).
     - ``short_current_max`` at ff_hot, both supplies (147.9 mA at 1.62 V, 128.1 mA at 1.98 V)
   * - 36
     - A one-finger W 10 sense device copies at 1/3028 to 1/3096 with equal drains, and the
       sense resistor's drop cuts its current by 30 to 75 %, so the plan's 52 mV set point
       trips at 261 to 314 mA.
     - blocks the short-circuit current as sized
     - Set point sized from runs with the drop included: 12 mV across 75 Ohm (Sense drop too
       large for the copy ratio).
     - ``short_current_min`` and ``short_current_max`` at every corner and both supplies
   * - 37
     - A W 4, L 1 comparison pair has an offset sigma of 4.0 mV at tt, which moves a 27 mV set
       point by about 45 % at 3 sigma.
     - risks the short-circuit window and the 50 mA margin under mismatch
     - Four sense fingers in place of one and a pair of 64 um2 a side (Short current spread
       by mismatch). A larger pair took the limiter's margin in a short to 46 deg.
     - Ten samples at tt, 1.98 V (``signoff sim signoff/citron_rail.toml short --corner tt
       --at vdd=1.98 --samples 10``): 112 to 171 mA, trip ratio 1.60 to 2.74 (mean 2.12, sigma
       0.33), so at 3 sigma the trip ratio would fall under 1.3 while the limiter stays off
       at 50 mA. The short rows draw no samples.
   * - 38
     - The pair's gm on a 1 uA sink is near 16 to 30 uS, not 60, so the limiter crosses at 0.1
       to 0.2 MHz and engages slowly: above 200 mA for 4 to 5 us after a hard short.
     - risks the short-circuit current read at every instant
     - The short-circuit rows read the current over a stated settled window, and the time
       above 200 mA is printed.
     - The short rows read the last 10 us of an 80 us short, and ``short`` prints the time
       until the switch current stays under 200 mA (7.4 us at most)
   * - 39
     - The sense device's source sits Is RSN under VIN (16 mV at 50 mA, 28 mV at the limit),
       so it does not share the pass device's source exactly.
     - departs from the wording of the requirement
     - Kept. A sense device with its source on VIN would need its drain held at the output's
       voltage from 0 to 1.2 V, which has no headroom at VIN 1.62 V (finding 27 and Ground-
       referenced current sense at L 0.15). Its gate is the pass device's.
     - this table
   * - 40
     - ``vc`` is not reset in shutdown and leaks up to 1.5 to 1.7 V, so the limiter holds
       ``ea`` for 3 to 7 us after ``en`` rises.
     - low, risks start-up from ``en``
     - MOFF holds ``vc`` at 0 V from ``off`` (Limiter integrator floating while disabled).
     - ``enable_startup_time`` and ``enable_startup_peak`` at every corner
   * - 41
     - Extracted zout ratio given without its loads; ``zout`` runs 1 and 50 mA, and with no
       load the ratio is over 0.25.
     - documents only
     - Loads named in the README and datasheet.
     - ``zout`` at 1 and 50 mA only
