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

   ================ ======= ====================== ========= ========== =============== ======= ====== ===
   Corner           gain_db f2_hz                  out_low_v out_high_v tail_headroom_v iamp_ua Rows   Run
   ================ ======= ====================== ========= ========== =============== ======= ====== ===
   ss_cold_high_vin 36.033  1.205e+05              0.01112   1.9686     0.54575         34.155  no row ran
   ff_hot_low_vin   33.554  1.5655e+05             0.02331   1.5981     0.50405         34.627  no row ran
   ss_cold_low_rc   35.93   1.5432e+05             0.010111  1.6088     0.18497         33.455  no row ran
   ss_hot_low_rc    35.908  1.2642e+05             0.021225  1.5998     0.3587          34.35   no row ran
   ff_cold_high_rc  36.032  1.1913e+05..1.1914e+05 0.01191   1.9676     0.69188         34.504  no row ran
   ff_hot_high_rc   33.563  1.2265e+05             0.025585  1.9579     0.86655         34.677  no row ran
   ================ ======= ====================== ========= ========== =============== ======= ====== ===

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

   ================ ====== ========== ========= ====== ======= ======= =================== ===
   Corner           pm_deg pm_fu_hz   crossings gate_v ea_v    n2_v    Rows                Run
   ================ ====== ========== ========= ====== ======= ======= =================== ===
   ss_cold_high_vin 56.555 6.541e+06  2         1.3108 0.97092 0.29558 lte_loop_margin met ran
   ff_hot_low_vin   62.166 5.045e+06  2         1.3501 1.3958  0.23864 lte_loop_margin met ran
   ss_cold_low_rc   60.313 6.0265e+06 2         0.9419 0.59016 0.23101 lte_loop_margin met ran
   ss_hot_low_rc    62.435 4.4886e+06 2         1.2757 1.1488  0.2324  lte_loop_margin met ran
   ff_cold_high_rc  56.78  6.5181e+06 2         1.3769 1.2015  0.30893 lte_loop_margin met ran
   ff_hot_high_rc   54.302 5.7788e+06 2         1.7187 1.7744  0.31003 lte_loop_margin met ran
   ================ ====== ========== ========= ====== ======= ======= =================== ===

The figures of ``zout`` at each crossing are listed below.

.. table:: LTE buffer output impedance (zout)

   ================ ========== ============ =========== ======== ======= ======================== ===============
   Corner           zout_ratio zout_lte_ohm zout_sf_ohm i_lte_ua i_sf_ua Rows                     Run
   ================ ========== ============ =========== ======== ======= ======================== ===============
   ss_cold_high_vin 0.19942    323.67       1623.1      25.326   25.163  buffer_zout_ratio met    ran
   ff_hot_low_vin   0.29437    577.81       1962.9      24.633   24.496  buffer_zout_ratio missed ran, row missed
   ss_cold_low_rc   0.26112    410.81       1573.3      25.348   25.159  buffer_zout_ratio missed ran, row missed
   ss_hot_low_rc    0.3026     589.32       1947.5      25.231   25.038  buffer_zout_ratio missed ran, row missed
   ff_cold_high_rc  0.19324    328.52       1700.1      24.486   24.431  buffer_zout_ratio met    ran
   ff_hot_high_rc   0.23622    466.49       1974.8      24.581   24.474  buffer_zout_ratio met    ran
   ================ ========== ============ =========== ======== ======= ======================== ===============

The figures of ``dc`` at each crossing are listed below.

.. table:: Regulator, load sweep of the mean circuit (dc)

   ================ ========== ========== ======= ======= ========== ====== ===
   Corner           vout_min_v vout_max_v gate_v  ea_v    tail_vsd_v Rows   Run
   ================ ========== ========== ======= ======= ========== ====== ===
   ss_cold_high_vin 1.1873     1.2008     0.89465 0.52767 0.69469    no row ran
   ff_hot_low_vin   1.195      1.2146     0.8301  0.83697 0.73032    no row ran
   ss_cold_low_rc   1.1841     1.1996     0.52665 0.13811 0.33577    no row ran
   ss_hot_low_rc    1.194      1.2101     0.77056 0.60686 0.56434    no row ran
   ff_cold_high_rc  1.1894     1.203      0.95328 0.74898 0.86084    no row ran
   ff_hot_high_rc   1.1958     1.2174     1.2004  1.2229  1.0908     no row ran
   ================ ========== ========== ======= ======= ========== ====== ===

The figures of ``startup`` at each crossing are listed below.

.. table:: Regulator, start-up from both initial states (startup)

   ================ ====== ========= ================================== ===
   Corner           peak_v settle_us Rows                               Run
   ================ ====== ========= ================================== ===
   ss_cold_high_vin 1.1934 62.956    startup_time met; startup_peak met ran
   ff_hot_low_vin   1.2043 36.41     startup_time met; startup_peak met ran
   ss_cold_low_rc   1.1927 34.102    startup_time met; startup_peak met ran
   ss_hot_low_rc    1.2029 33.371    startup_time met; startup_peak met ran
   ff_cold_high_rc  1.1952 66.661    startup_time met; startup_peak met ran
   ff_hot_high_rc   1.204  66.727    startup_time met; startup_peak met ran
   ================ ====== ========= ================================== ===

.. crossings tables end

4. Findings
-----------

The tables above come from one ``make crossings`` on the present circuit, the joined regulator
with M13's n-well on ea, the 45 mm pass device at L 0.22 and the amplifier with the larger
pair and fold mirror. Every one of the 36 runs completed and printed its figures. The cases that miss a row, or fall outside a budget, are listed
below.

.. list-table::
   :header-rows: 1

   * - Block and row
     - Case
     - Figure
     - At the sign-off corners
   * - LTE buffer, ``buffer_zout_ratio`` (at most 0.25, set at tt)
     - ``ss_cold_low_rc``, ``ff_hot_low_vin``, ``ss_hot_low_rc``
     - 0.261, 0.294, 0.303
     - 0.246 at tt
   * - Error amplifier, gain (35 to 40 dB in its budget, not a row)
     - ``ff_hot_low_vin``, ``ff_hot_high_rc``
     - 33.6 dB
     -

The zout ratio follows the resistor corner and not the supply. A low R3 lowers K, the loop gain
of the buffer's current-shunt feedback, so the ratio rises wherever the resistors are at their
low corner and falls where they are high (0.199 at ``ss_cold_high_vin``). The row is set at the
typical corner alone, so these figures show the technique's spread and gate nothing.

The buffer's own loop keeps at least 54.3 deg at every crossing (``ff_hot_high_rc``), against
34.5 deg at ``ss_cold_high_vin`` on the circuit before the present buffer and amplifier. The
regulator's mean output stays within 1.1841 to 1.2174 V over 0 to 50 mA at every crossing, and
at ``ss_cold_low_rc`` the amplifier output sits at 0.138 V at 50 mA, under its 0.16 V floor as
at ss_cold. Start-up meets both rows everywhere, with the highest peak 1.2043 V
(``ff_hot_low_vin``) and the longest start-up time 66.7 us (``ff_hot_high_rc``), where the high
resistor and capacitor corners lengthen the soft start's time constant. The bias currents move
by at most 0.28 % over the supply. The amplifier's gain falls to 33.6 dB at both fast hot
crossings, and its tail keeps 0.185 V of headroom at ``ss_cold_low_rc``.
