.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossings of the ranges
.. ----------------------------------------------------------------------------

Crossings run
=============

1. Corners
----------

The five sign-off corners pair slow devices with the low supply and fast devices with the
high supply, and hold the resistors and capacitors at the corner of the devices. The
crossings run holds each block's shortest testbench once at the six further corners that the
specification's ranges allow, listed below. It runs the mean circuit, without mismatch, from
the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VIN
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_high_vin``
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ``ff_hot_low_vin``
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ``ss_cold_low_rc``
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ``ss_hot_low_rc``
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ``ff_cold_high_rc``
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ``ff_hot_high_rc``
     - ff
     - 1.98 V
     - 85 C
     - high

The testbenches and the blocks that they hold are listed below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Block
     - Condition
   * - ``error_amp``
     - error amplifier
     - the testbench's own
   * - ``bias_mirrors``
     - bias mirrors
     - the testbench's own
   * - ``lte_loop``
     - LTE buffer, its own loop
     - no load
   * - ``zout``
     - LTE buffer against the plain follower
     - 1 MHz, the testbench's own loads
   * - ``dc``
     - whole regulator: pass device, divider
     - load sweep 0 to 50 mA at the corner's VIN
   * - ``startup``
     - whole regulator: soft start
     - both initial states, 1.2 kOhm

2. Use
------

The run is made by ``make crossings``, outside CI. For each corner and testbench it runs

::

   signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0

with ``--at iload=0`` for ``lte_loop``, two runs at a time, and keeps each run's output and
exit status in ``build/crossings/``. ``scripts/crossings_table.py`` then rewrites the tables
of section 3 from those files. The configuration ``benches/crossings.toml`` includes the
sign-off configuration, and with it the locked limits unchanged, and adds only the six
corners. It stays outside ``signoff/`` so that CI does not run it. Row verdicts in the tables
are those that ``signoff sim`` printed. A run that fails is listed as failed with the last
line that it printed. ``signoff sim`` exits with status 1 when a row misses, so such a run
is listed as run with a missed row.

3. Results
----------

The figures below come from one ``make crossings`` on the present circuit (schematic).

.. crossings tables begin

The figures of ``error_amp`` at each crossing are listed below.

.. table:: Error amplifier (error_amp)

   ================ ======= ========== ========= ========== =============== ======= ====== ===
   Corner           gain_db f2_hz      out_low_v out_high_v tail_headroom_v iamp_ua Rows   Run
   ================ ======= ========== ========= ========== =============== ======= ====== ===
   ss_cold_high_vin 36.965  1.3685e+05 0.025253  1.9622     0.54804         33.384  no row ran
   ff_hot_low_vin   33.116  1.8655e+05 0.07701   1.581      0.50081         33.921  no row ran
   ss_cold_low_rc   36.93   1.7937e+05 0.023228  1.6024     0.18725         33.077  no row ran
   ss_hot_low_rc    36.322  1.5244e+05 0.05147   1.5871     0.35672         33.797  no row ran
   ff_cold_high_rc  36.62   1.3866e+05 0.02635   1.9607     0.69622         33.525  no row ran
   ff_hot_high_rc   33.138  1.4168e+05 0.080541  1.941      0.86318         33.707  no row ran
   ================ ======= ========== ========= ========== =============== ======= ====== ===

The figures of ``bias_mirrors`` at each crossing are listed below.

.. table:: Bias mirrors (bias_mirrors)

   ================ ====== ======= ======== ======= ============ ====== ===
   Corner           ibp_ua ibn_ua  itail_ua px1_vsd ibn_line_pct Rows   Run
   ================ ====== ======= ======== ======= ============ ====== ===
   ss_cold_high_vin 2.0018 0.96271 12.307   0.24859 0.1149       no row ran
   ff_hot_low_vin   2.0033 0.97324 12.511   0.26407 0.21754      no row ran
   ss_cold_low_rc   2.0021 0.96897 12.505   0.21037 0.22768      no row ran
   ss_hot_low_rc    2.0039 0.97582 12.566   0.24246 0.27357      no row ran
   ff_cold_high_rc  2.0016 0.9598  12.257   0.27524 0.093815     no row ran
   ff_hot_high_rc   2.0022 0.96404 12.274   0.3055  0.1019       no row ran
   ================ ====== ======= ======== ======= ============ ====== ===

The figures of ``lte_loop`` at each crossing are listed below.

.. table:: LTE buffer, own loop at no load (lte_loop)

   ================ ====== ========== ========= ====== ======= ======= ====================== ===============
   Corner           pm_deg pm_fu_hz   crossings gate_v ea_v    n2_v    Rows                   Run
   ================ ====== ========== ========= ====== ======= ======= ====================== ===============
   ss_cold_high_vin 34.493 7.3487e+06 2         1.3893 1.0035  0.13536 lte_loop_margin missed ran, row missed
   ff_hot_low_vin   86.632 4.8827e+06 2         1.4872 1.5966  0.10231 lte_loop_margin met    ran
   ss_cold_low_rc   47.538 6.8861e+06 2         1.0157 0.61473 0.11198 lte_loop_margin met    ran
   ss_hot_low_rc    59.703 4.598e+06  2         1.3696 1.2622  0.10485 lte_loop_margin met    ran
   ff_cold_high_rc  34.567 7.0855e+06 2         1.505  1.3301  0.14795 lte_loop_margin missed ran, row missed
   ff_hot_high_rc   75.823 6.2352e+06 2         1.8412 1.9613  0.13225 lte_loop_margin met    ran
   ================ ====== ========== ========= ====== ======= ======= ====================== ===============

The figures of ``zout`` at each crossing are listed below.

.. table:: LTE buffer output impedance (zout)

   ================ ========== ============ =========== ======== ======= ======================== ===============
   Corner           zout_ratio zout_lte_ohm zout_sf_ohm i_lte_ua i_sf_ua Rows                     Run
   ================ ========== ============ =========== ======== ======= ======================== ===============
   ss_cold_high_vin 0.19661    410.62       2088.5      24.223   24.318  buffer_zout_ratio met    ran
   ff_hot_low_vin   0.31174    810.81       2600.9      22.972   23.127  buffer_zout_ratio missed ran, row missed
   ss_cold_low_rc   0.26471    497.94       1881.1      25.186   24.813  buffer_zout_ratio missed ran, row missed
   ss_hot_low_rc    0.32856    846.33       2575.9      23.899   23.922  buffer_zout_ratio missed ran, row missed
   ff_cold_high_rc  0.18714    408.09       2180.6      23.041   23.35   buffer_zout_ratio met    ran
   ff_hot_high_rc   0.2492     636.86       2555.6      22.82    23.035  buffer_zout_ratio met    ran
   ================ ========== ============ =========== ======== ======= ======================== ===============

The figures of ``dc`` at each crossing are listed below.

.. table:: Regulator, load sweep of the mean circuit (dc)

   ================ ========== ========== ======= ======= ========== ====== ===
   Corner           vout_min_v vout_max_v gate_v  ea_v    tail_vsd_v Rows   Run
   ================ ========== ========== ======= ======= ========== ====== ===
   ss_cold_high_vin 1.1916     1.2047     0.93547 0.51403 0.69583    no row ran
   ff_hot_low_vin   1.2009     1.3687     0.89958 0.95155 0.72573    no row ran
   ss_cold_low_rc   1.1721     1.2034     0.56349 0.11822 0.34129    no row ran
   ss_hot_low_rc    1.1989     1.2178     0.80522 0.64602 0.56113    no row ran
   ff_cold_high_rc  1.1954     1.2092     1.0448  0.83483 0.86359    no row ran
   ff_hot_high_rc   1.2024     1.5438     1.2882  1.3593  1.0861     no row ran
   ================ ========== ========== ======= ======= ========== ====== ===

The figures of ``startup`` at each crossing are listed below.

.. table:: Regulator, start-up from both initial states (startup)

   ================ ====== ========= ================================== ===
   Corner           peak_v settle_us Rows                               Run
   ================ ====== ========= ================================== ===
   ss_cold_high_vin 1.1967 61.149    startup_time met; startup_peak met ran
   ff_hot_low_vin   1.2139 34.661    startup_time met; startup_peak met ran
   ss_cold_low_rc   1.1962 33.289    startup_time met; startup_peak met ran
   ss_hot_low_rc    1.2079 32.202    startup_time met; startup_peak met ran
   ff_cold_high_rc  1.2004 63.666    startup_time met; startup_peak met ran
   ff_hot_high_rc   1.2148 63.303    startup_time met; startup_peak met ran
   ================ ====== ========= ================================== ===

.. crossings tables end

4. Findings
-----------

Every one of the 36 runs completed and printed its figures. The blocks that miss a row at a
crossing are listed below with their case.

.. list-table::
   :header-rows: 1

   * - Block and row
     - Case
     - Figure
     - At the nearest sign-off corner
   * - LTE buffer, ``lte_loop_margin`` (at least 45 deg)
     - ``ss_cold_high_vin``, no load
     - 34.5 deg
     - 36.3 deg at ss_cold, 1.62 V
   * - LTE buffer, ``lte_loop_margin``
     - ``ff_cold_high_rc``, no load
     - 34.6 deg
     - 46.7 deg at ff_cold
   * - LTE buffer, ``buffer_zout_ratio`` (at most 0.25, set at tt)
     - ``ff_hot_low_vin``, ``ss_cold_low_rc``, ``ss_hot_low_rc``
     - 0.312, 0.265, 0.329
     - 0.249 at tt, 0.322 at ff_hot
   * - Regulator, mean output above 1.236 V with no load
     - ``ff_hot_low_vin``, ``ff_hot_high_rc``
     - 1.369 V, 1.544 V
     - 1.369 V and 1.493 V at ff_hot, 1.62 and 1.98 V

The buffer's own loop loses its margin at the cold end with the high resistor and capacitor
corners, at either supply. The high corner of R3, Rc1, Rc2 and the MIM couplings costs about
11 deg at ss, where the loop keeps 47.5 deg at ``ss_cold_low_rc``, and 12 deg at ff. The
figures at the sign-off corners in the table above come from ``signoff sim
signoff/citron_rail.toml lte_loop --corner ss_cold --at iload=0`` (36.3 deg) and the same
command at ff_cold (46.7 deg), schematic.

The zout ratio follows the resistor corner and not the supply. A run at the sign-off corner
ff_hot (low resistors, 1.98 V) gives 0.322 (``signoff sim signoff/citron_rail.toml zout
--corner ff_hot``, schematic), against 0.249 at ``ff_hot_high_rc``, and tt gives 0.249 by the
same command. A low R3 lowers K, the
loop gain of the buffer's current-shunt feedback, and the ratio rises with it. The row is set
at the typical corner alone, so these figures judge the technique's spread and not a
sign-off row.

The high output at ff_hot with no load is the pass leakage described in the analysis of the
pass gate window. The high resistor corner makes it worse, because the divider then draws
less current to absorb the leakage. The ``dc`` figures here are those of the mean circuit.
The output rows need 30 mismatch samples and were not run at the crossings, and at
``ss_cold_high_vin`` the ``dc`` run repeats the sign-off corner ss_cold at 1.98 V.

The error amplifier, the bias mirrors and the soft start work at every crossing. The
amplifier's gain falls to 33.1 dB at both hot ff crossings, against 35 to 40 dB in its
budget, and its tail has 0.187 V of headroom at ``ss_cold_low_rc``. The bias currents move by
at most 0.28% over the supply. Start-up meets both rows at every crossing, with the highest
peak 1.2148 V at ``ff_hot_high_rc`` and the longest start-up time 63.7 us at
``ff_cold_high_rc``, where the high resistor and capacitor corners lengthen the soft start's
time constant.
