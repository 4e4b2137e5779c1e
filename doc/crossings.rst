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
specification's ranges allow, listed below. It runs the mean circuit, without mismatch, with
the error amplifier, the LTE buffer and the bias mirrors extracted from their layouts, as the
sign-off does.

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

The figures below come from one ``make crossings`` on the present circuit, with the three drawn
blocks extracted.

.. crossings tables begin

The figures of ``error_amp`` at each crossing are listed below.

.. table:: Error amplifier (error_amp)

   ================ ======= ========== ========= ========== =============== ======= ====== ===
   Corner           gain_db f2_hz      out_low_v out_high_v tail_headroom_v iamp_ua Rows   Run
   ================ ======= ========== ========= ========== =============== ======= ====== ===
   ss_cold_high_vin 36.469  1.3389e+05 0.012165  1.9675     0.53248         42.98   no row ran
   ff_hot_low_vin   33.932  1.7198e+05 0.025929  1.5952     0.48717         43.51   no row ran
   ss_cold_low_rc   36.362  1.713e+05  0.011114  1.6078     0.17158         42.165  no row ran
   ss_hot_low_rc    36.258  1.4052e+05 0.023643  1.5974     0.34129         43.363  no row ran
   ff_cold_high_rc  36.423  1.3136e+05 0.013048  1.9662     0.67936         43.168  no row ran
   ff_hot_high_rc   33.942  1.3438e+05 0.027982  1.9551     0.85007         43.448  no row ran
   ================ ======= ========== ========= ========== =============== ======= ====== ===

The figures of ``bias_mirrors`` at each crossing are listed below.

.. table:: Bias mirrors (bias_mirrors)

   ================ ====== ======= ======== ======= ============ ====== ===
   Corner           ibp_ua ibn_ua  itail_ua px1_vsd ibn_line_pct Rows   Run
   ================ ====== ======= ======== ======= ============ ====== ===
   ss_cold_high_vin 2.0023 0.96519 15.543   0.23466 0.14312      no row ran
   ff_hot_low_vin   2.0045 0.97749 15.769   0.25269 0.27877      no row ran
   ss_cold_low_rc   2.0028 0.97175 15.816   0.20048 0.28447      no row ran
   ss_hot_low_rc    2.0051 0.97978 15.909   0.23185 0.34691      no row ran
   ff_cold_high_rc  2.002  0.96223 15.395   0.26003 0.11636      no row ran
   ff_hot_high_rc   2.003  0.9675  15.436   0.28957 0.1328       no row ran
   ================ ====== ======= ======== ======= ============ ====== ===

The figures of ``lte_loop`` at each crossing are listed below.

.. table:: LTE buffer, own loop at no load (lte_loop)

   ================ ====== ========== ========= ======= ======= ======= =================== ===
   Corner           pm_deg pm_fu_hz   crossings gate_v  ea_v    n2_v    Rows                Run
   ================ ====== ========== ========= ======= ======= ======= =================== ===
   ss_cold_high_vin 59.003 6.78e+06   2         1.3108  0.96972 0.28469 lte_loop_margin met ran
   ff_hot_low_vin   63.551 5.2272e+06 2         1.3501  1.4025  0.21538 lte_loop_margin met ran
   ss_cold_low_rc   62.405 6.2093e+06 2         0.94189 0.58872 0.22425 lte_loop_margin met ran
   ss_hot_low_rc    64.578 4.5788e+06 2         1.2757  1.148   0.2224  lte_loop_margin met ran
   ff_cold_high_rc  59.328 6.8671e+06 2         1.3769  1.2074  0.28009 lte_loop_margin met ran
   ff_hot_high_rc   55.642 6.0453e+06 2         1.7187  1.7815  0.27716 lte_loop_margin met ran
   ================ ====== ========== ========= ======= ======= ======= =================== ===

The figures of ``zout`` at each crossing are listed below.

.. table:: LTE buffer output impedance (zout)

   ================ ========== ============ =========== ======== ======= ======================== ===============
   Corner           zout_ratio zout_lte_ohm zout_sf_ohm i_lte_ua i_sf_ua Rows                     Run
   ================ ========== ============ =========== ======== ======= ======================== ===============
   ss_cold_high_vin 0.18422    297.12       1612.9      26.946   25.164  buffer_zout_ratio met    ran
   ff_hot_low_vin   0.27036    515.69       1907.4      26.905   24.5    buffer_zout_ratio missed ran, row missed
   ss_cold_low_rc   0.23896    369.21       1545.1      26.963   25.153  buffer_zout_ratio met    ran
   ss_hot_low_rc    0.28331    535.94       1891.7      26.965   25.04   buffer_zout_ratio missed ran, row missed
   ff_cold_high_rc  0.17339    292.17       1685        26.861   24.433  buffer_zout_ratio met    ran
   ff_hot_high_rc   0.21642    415.36       1919.2      26.849   24.479  buffer_zout_ratio met    ran
   ================ ========== ============ =========== ======== ======= ======================== ===============

The figures of ``dc`` at each crossing are listed below.

.. table:: Regulator, load sweep of the mean circuit (dc)

   ================ ========== ========== ======= ======= ========== ====== ===
   Corner           vout_min_v vout_max_v gate_v  ea_v    tail_vsd_v Rows   Run
   ================ ========== ========== ======= ======= ========== ====== ===
   ss_cold_high_vin 1.1887     1.2016     0.89462 0.52565 0.68165    no row ran
   ff_hot_low_vin   1.1961     1.2161     0.83006 0.84163 0.71404    no row ran
   ss_cold_low_rc   1.1851     1.2004     0.52662 0.13585 0.32278    no row ran
   ss_hot_low_rc    1.195      1.2106     0.77053 0.60481 0.54769    no row ran
   ff_cold_high_rc  1.1908     1.2038     0.95325 0.75347 0.84837    no row ran
   ff_hot_high_rc   1.1969     1.2194     1.2003  1.2279  1.0747     no row ran
   ================ ========== ========== ======= ======= ========== ====== ===

The figures of ``startup`` at each crossing are listed below.

.. table:: Regulator, start-up from both initial states (startup)

   ================ ====== ========= ================================== ===
   Corner           peak_v settle_us Rows                               Run
   ================ ====== ========= ================================== ===
   ss_cold_high_vin 1.1945 62.224    startup_time met; startup_peak met ran
   ff_hot_low_vin   1.2052 36.151    startup_time met; startup_peak met ran
   ss_cold_low_rc   1.1938 33.633    startup_time met; startup_peak met ran
   ss_hot_low_rc    1.2037 33.131    startup_time met; startup_peak met ran
   ff_cold_high_rc  1.1962 65.955    startup_time met; startup_peak met ran
   ff_hot_high_rc   1.2049 66.313    startup_time met; startup_peak met ran
   ================ ====== ========= ================================== ===

.. crossings tables end

4. Findings
-----------

The tables above come from one ``make crossings`` at commit 357789f, with the three drawn
blocks extracted, the amplifier's tail at 15.8 uA and the pass device carrying its gate fringe.
The ``error_amp`` and ``bias_mirrors`` runs were made again at commit 2311cac, once the tail
replicas in those two testbenches had been brought to the amplifier's W 10 units, and the table
script was run on the whole folder. Every one of the 36 runs completed and printed its figures. The cases that miss a row, or fall
outside a budget, are listed below.

.. list-table::
   :header-rows: 1

   * - Block and row
     - Case
     - Figure
     - At the sign-off corners
   * - LTE buffer, ``buffer_zout_ratio`` (at most 0.25, set at tt)
     - ``ff_hot_low_vin``, ``ss_hot_low_rc``
     - 0.270, 0.283
     - 0.226 at tt
   * - Error amplifier, gain (35 to 40 dB in its budget, not a row)
     - ``ff_hot_low_vin``, ``ff_hot_high_rc``
     - 33.9 dB
     -

The zout ratio follows the resistor corner and not the supply. A low R3 lowers K, the loop gain
of the buffer's current-shunt feedback, so the ratio rises wherever the resistors are at their
low corner and falls where they are high (0.173 at ``ff_cold_high_rc``), and the hot cases are
worst. At ``ss_cold_low_rc`` it is 0.239, met. The row is set at the typical corner alone, so
these figures show the technique's spread and gate nothing.

The buffer's own loop keeps at least 55.6 deg at every crossing (``ff_hot_high_rc``). The
regulator's mean output stays within 1.1851 to 1.2194 V over 0 to 50 mA at every crossing, and
at ``ss_cold_low_rc`` the amplifier output sits at 0.136 V at 50 mA, under its 0.16 V floor as
at ss_cold. Start-up meets both rows everywhere, with the highest peak 1.2052 V
(``ff_hot_low_vin``) and the longest start-up time 66.3 us (``ff_hot_high_rc``), where the high
resistor and capacitor corners lengthen the soft start's time constant. The amplifier's gain
falls to 33.9 dB at both fast hot crossings, as at ff_hot, and its tail keeps 0.172 V of
headroom at ``ss_cold_low_rc``. The bias currents move by at most 0.35 % over the supply.
