.. ----------------------------------------------------------------------------
.. startup_peak_ff_hot.rst  start-up overshoot at ff_hot
.. ----------------------------------------------------------------------------

Start-up overshoot at ff_hot
============================

1. Failure
----------

Without a soft start the ``startup`` testbench at ff_hot gave a peak of 1.283 V against the
1.26 V limit, from both initial states (``signoff sim signoff/citron_rail.toml startup --corner
ff_hot``, schematic). The amplifier compared the divider with the full 0.6 V reference from the
first microsecond, so it kept the pass gate low until VOUT reached 1.2 V near 6.5 us. M12's
22 uA then needed 1.4 to 2.2 us to lift the 30 to 50 pF gate by about 1 V, and VIN, still
ramping, carried the output 83 mV further. A slower amplifier bias only delays that lift.

2. Fix
------

The ``soft_start`` cell is placed between ``vref`` and the amplifier's ``inn``. XR1 (1.5 MOhm of
res_high_po) and 10 pF of cap_mim_m3_1 filter the reference with a time constant near 15 us.
The switch MD holds the filter at ``vss`` while VIN is low, and its gate is driven by an
inverter that is supplied from the reference itself and takes VIN as its input. With VIN at
0 V the reference alone turns MD on, and once VIN passes about 0.5 V the inverter releases it.
The amplifier therefore sees a target well under the divider's output as soon as it is biased,
and the output follows the filtered reference up to 1.2 V without overshoot.

The start-up figures before and after the fix are listed below (``signoff sim
signoff/citron_rail.toml startup --corner NAME``, schematic, worse of the two initial states).

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak before
     - Peak after
     - Start-up time before
     - Start-up time after
   * - tt
     - 1.248 V
     - 1.2046 V
     -
     - 46.7 us
   * - ss_cold
     -
     - 1.1954 V
     -
     - 60.8 us
   * - ss_hot
     -
     - 1.2070 V
     -
     - 59.1 us
   * - ff_cold
     - 1.254 V
     - 1.2014 V
     -
     - 35.5 us
   * - ff_hot
     - 1.283 V
     - 1.2173 V
     - 44.1 us
     - 35.5 us

The peak after the fix is the settled output at every corner, so the rise is monotonic. The
before figures at tt and ff_cold are those of the last whole sign-off run, and the blank
cells were not rerun. The start-up time is longest at ss_cold, where the high resistor and
capacitor corners lengthen the time constant.

3. Cost on other rows
---------------------

Each row that the filter could move was run before and after the fix on the same circuit,
with the results below (schematic).

.. list-table::
   :header-rows: 1

   * - Command
     - Figure
     - Before
     - After
   * - ``signoff sim signoff/citron_rail.toml dc --corner ff_hot,ss_cold --samples 0 --at vdd=1.62,1.98``
     - ``vout_min_v``, ff_hot, 1.62 and 1.98 V
     - 1.2011, 1.2029 V
     - 1.2009, 1.2027 V
   * -
     - ``vout_max_v``, ff_hot, 1.62 and 1.98 V
     - 1.3688, 1.493 V
     - 1.3687, 1.493 V
   * -
     - ``vout_min_v``, ss_cold, 1.62 and 1.98 V
     - 1.1695, 1.1916 V
     - 1.1695, 1.1916 V
   * - ``signoff sim signoff/citron_rail.toml noise --corner tt --at iload=0.05``
     - ``vnoise_uvrms``
     - 42.4 uVrms
     - 57.9 uVrms
   * - ``signoff sim signoff/citron_rail.toml psr --corner tt``
     - ``psr_db`` at 10 kHz
     - 66.97 dB
     - 67.58 dB
   * - ``signoff sim signoff/citron_rail.toml iq --corner tt --at iload=0``
     - ``iq_ua``
     - 67.88 uA
     - 67.88 uA
   * - ``signoff sim signoff/citron_rail.toml loop --corner tt --at iload=0.05 --at esr=0``
     - ``pm_deg``
     - 55.97 deg
     - 56.08 deg

MD's off current at ff_hot (under 0.1 nA) drops about 0.1 mV across XR1, which moves the output
by 0.2 mV. The noise rises by the filter's kT/C, 20 uVrms at the reference and about 41 uVrms
at the output, and stays within the 80 uVrms goal. The filter draws no current from VIN, so the
quiescent current is unchanged.
