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
   ss_cold_high_vin 36.042  1.27e+05   0.011139  1.9686     0.54489         34.319  no row ran
   ff_hot_low_vin   33.554  1.65e+05   0.023386  1.598      0.50297         34.915  no row ran
   ss_cold_low_rc   35.941  1.6242e+05 0.010135  1.6088     0.18393         33.665  no row ran
   ss_hot_low_rc    35.923  1.3326e+05 0.021299  1.5997     0.3571          34.639  no row ran
   ff_cold_high_rc  36.04   1.2537e+05 0.011922  1.9676     0.6916          34.663  no row ran
   ff_hot_high_rc   33.56   1.2895e+05 0.025491  1.9578     0.86584         34.888  no row ran
   ================ ======= ========== ========= ========== =============== ======= ====== ===

The figures of ``bias_mirrors`` at each crossing are listed below.

.. table:: Bias mirrors (bias_mirrors)

   ================ ====== ======= ======== ======= ============ ====== ===
   Corner           ibp_ua ibn_ua  itail_ua px1_vsd ibn_line_pct Rows   Run
   ================ ====== ======= ======== ======= ============ ====== ===
   ss_cold_high_vin 2.0023 0.96519 12.368   0.23466 0.14312      no row ran
   ff_hot_low_vin   2.0045 0.97749 12.616   0.25269 0.27877      no row ran
   ss_cold_low_rc   2.0028 0.97175 12.586   0.20048 0.28447      no row ran
   ss_hot_low_rc    2.0051 0.97978 12.673   0.23185 0.34691      no row ran
   ff_cold_high_rc  2.002  0.96223 12.314   0.26003 0.11636      no row ran
   ff_hot_high_rc   2.003  0.9675  12.35    0.28957 0.1328       no row ran
   ================ ====== ======= ======== ======= ============ ====== ===

The figures of ``lte_loop`` at each crossing are listed below.

.. table:: LTE buffer, own loop at no load (lte_loop)

   ================ ====== ========== ========= ======= ======= ======= =================== ===
   Corner           pm_deg pm_fu_hz   crossings gate_v  ea_v    n2_v    Rows                Run
   ================ ====== ========== ========= ======= ======= ======= =================== ===
   ss_cold_high_vin 60.703 7.0893e+06 2         1.3107  0.96969 0.2847  lte_loop_margin met ran
   ff_hot_low_vin   63.497 5.2874e+06 2         1.3501  1.4025  0.21539 lte_loop_margin met ran
   ss_cold_low_rc   63.69  6.4583e+06 2         0.94187 0.58869 0.22425 lte_loop_margin met ran
   ss_hot_low_rc    65.253 4.7319e+06 2         1.2757  1.148   0.2224  lte_loop_margin met ran
   ff_cold_high_rc  60.74  7.1759e+06 2         1.3769  1.2074  0.28009 lte_loop_margin met ran
   ff_hot_high_rc   56.287 6.0482e+06 2         1.7187  1.7815  0.27716 lte_loop_margin met ran
   ================ ====== ========== ========= ======= ======= ======= =================== ===

The figures of ``zout`` at each crossing are listed below.

.. table:: LTE buffer output impedance (zout)

   ================ ========== ============ =========== ======== ======= ======================== ===============
   Corner           zout_ratio zout_lte_ohm zout_sf_ohm i_lte_ua i_sf_ua Rows                     Run
   ================ ========== ============ =========== ======== ======= ======================== ===============
   ss_cold_high_vin 0.18814    306.2        1627.5      26.947   25.164  buffer_zout_ratio met    ran
   ff_hot_low_vin   0.26937    526.6        1954.9      26.905   24.499  buffer_zout_ratio missed ran, row missed
   ss_cold_low_rc   0.24099    379.35       1574.2      26.963   25.153  buffer_zout_ratio met    ran
   ss_hot_low_rc    0.28341    549.45       1938.7      26.965   25.04   buffer_zout_ratio missed ran, row missed
   ff_cold_high_rc  0.17556    298.96       1702.9      26.86    24.433  buffer_zout_ratio met    ran
   ff_hot_high_rc   0.21763    427.81       1965.8      26.849   24.479  buffer_zout_ratio met    ran
   ================ ========== ============ =========== ======== ======= ======================== ===============

The figures of ``dc`` at each crossing are listed below.

.. table:: Regulator, load sweep of the mean circuit (dc)

   ================ ========== ========== ======= ======= ========== ====== ===
   Corner           vout_min_v vout_max_v gate_v  ea_v    tail_vsd_v Rows   Run
   ================ ========== ========== ======= ======= ========== ====== ===
   ss_cold_high_vin 1.1873     1.2008     0.89465 0.52568 0.69414    no row ran
   ff_hot_low_vin   1.1951     1.2151     0.8301  0.84166 0.73       no row ran
   ss_cold_low_rc   1.184      1.1996     0.52665 0.13588 0.33517    no row ran
   ss_hot_low_rc    1.194      1.2101     0.77056 0.60485 0.56348    no row ran
   ff_cold_high_rc  1.1896     1.2032     0.95328 0.7535  0.86084    no row ran
   ff_hot_high_rc   1.196      1.2182     1.2004  1.228   1.0906     no row ran
   ================ ========== ========== ======= ======= ========== ====== ===

The figures of ``startup`` at each crossing are listed below.

.. table:: Regulator, start-up from both initial states (startup)

   ================ ====== ========= ================================== ===
   Corner           peak_v settle_us Rows                               Run
   ================ ====== ========= ================================== ===
   ss_cold_high_vin 1.1934 62.962    startup_time met; startup_peak met ran
   ff_hot_low_vin   1.2045 36.399    startup_time met; startup_peak met ran
   ss_cold_low_rc   1.1927 34.117    startup_time met; startup_peak met ran
   ss_hot_low_rc    1.2029 33.387    startup_time met; startup_peak met ran
   ff_cold_high_rc  1.1953 66.589    startup_time met; startup_peak met ran
   ff_hot_high_rc   1.2042 66.705    startup_time met; startup_peak met ran
   ================ ====== ========= ================================== ===

.. crossings tables end

4. Findings
-----------

The tables above come from one ``make crossings`` on the present circuit, with the three drawn
blocks extracted and the LTE mirrors at ratios 12 and 11.7. Every one of the 36 runs completed
and printed its figures. The cases that miss a row, or fall outside a budget, are listed
below.

.. list-table::
   :header-rows: 1

   * - Block and row
     - Case
     - Figure
     - At the sign-off corners
   * - LTE buffer, ``buffer_zout_ratio`` (at most 0.25, set at tt)
     - ``ff_hot_low_vin``, ``ss_hot_low_rc``
     - 0.269, 0.283
     - 0.228 at tt
   * - Error amplifier, gain (35 to 40 dB in its budget, not a row)
     - ``ff_hot_low_vin``, ``ff_hot_high_rc``
     - 33.6 dB
     -

The zout ratio follows the resistor corner and not the supply. A low R3 lowers K, the loop gain
of the buffer's current-shunt feedback, so the ratio rises wherever the resistors are at their
low corner and falls where they are high (0.176 at ``ff_cold_high_rc``), and the hot cases are
worst. At ``ss_cold_low_rc`` it is 0.241, met, where the schematic had given 0.261. The row is
set at the typical corner alone, so these figures show the technique's spread and gate
nothing.

The buffer's own loop keeps at least 56.3 deg at every crossing (``ff_hot_high_rc``). The
regulator's mean output stays within 1.1840 to 1.2182 V over 0 to 50 mA at every crossing, and
at ``ss_cold_low_rc`` the amplifier output sits at 0.136 V at 50 mA, under its 0.16 V floor as
at ss_cold. Start-up meets both rows everywhere, with the highest peak 1.2045 V
(``ff_hot_low_vin``) and the longest start-up time 66.7 us (``ff_hot_high_rc``), where the high
resistor and capacitor corners lengthen the soft start's time constant. The bias currents move
by at most 0.35 % over the supply. The amplifier's gain falls to 33.6 dB at both fast hot
crossings, as at ff_hot, and its tail keeps 0.184 V of headroom at ``ss_cold_low_rc``.
