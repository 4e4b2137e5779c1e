.. ----------------------------------------------------------------------------
.. mismatch.rst  output spread of each mismatch group
.. ----------------------------------------------------------------------------

Output spread by mismatch group
===============================

1. Method
---------

The output spread is split into device groups by drawing mismatch on one group at a time.
The kit adds a mismatch term to each device, scaled by the global parameters ``MC_MM_SWITCH``
and ``mismatch_factor`` and divided by ``sqrt(l*w*mult)``. An instance override of
``mismatch_factor`` is dropped by ngspice, so every kit instance outside the drawn group gets
``mult=1e12`` instead, in a copy of the cells under ``build/mismatch/GROUP/``. The devices in
use here take ``mult`` nowhere else, so the frozen devices stay at their mean, and the drawn
ones keep exactly the draws of the sign-off run because every draw is still taken in the same
order.

Each run first repeats the freeze check on the kit's models at tt with seeds 1, 2 and 3. A
pfet_01v8_lvt, an nfet_01v8 and a res_high_po with ``mult=1e12`` must give one value at every
seed, and the same devices without it must give three. Each group is then run with
``signoff sim`` on its own configuration ``build/mismatch/GROUP.toml``, which differs from the
sign-off configuration only in the cells it reads and in holding the ``dc`` testbench alone.
All the runs are made by one command.

::

    make mismatch

The figures are the standard deviation over 30 samples (with n - 1, as in the 3 sigma rows) of
``vout_min_v`` and ``vout_max_v`` from the ``dc`` testbench at tt, run as
``signoff sim build/mismatch/GROUP.toml dc --corner tt --at vdd=1.62,1.98 --samples 30 -j 2``.
The last row is the sign-off configuration itself, run as
``signoff sim signoff/citron_rail.toml dc --corner tt --at vdd=1.62,1.98 --samples 30 -j 2``.

The groups are listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - Input pair
     - M1, M2 of ``error_amp``
   * - Fold mirror
     - M8, M9
   * - NMOS mirrors
     - M3, M4, M6, M7
   * - Tail
     - M5
   * - Bias mirrors
     - every device of ``bias_mirrors``
   * - LTE buffer
     - M11 to M15 of ``lte_buffer``
   * - Divider resistors
     - every resistor of ``divider``
   * - Other devices
     - the pass device, the damper, and the resistors and capacitors of ``lte_buffer``
   * - All devices
     - every device, from the copies

2. Budget
---------

The output rows allow a 3 sigma spread of about 18.6 mV over line, load and corners with the
band centred, so the output sigma at one corner must stay under 6.2 mV. The divider gain is
121/60, so an input-referred sigma of 1 mV gives 2.02 mV at the output.

3. Present circuit
------------------

The table below is written by ``make mismatch`` from the schematic of the present cells.
Sigma is given in mV.

.. mismatch table begins

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - min, 1.62 V (mV)
     - max, 1.62 V (mV)
     - min, 1.98 V (mV)
     - max, 1.98 V (mV)
   * - Input pair M1, M2
     - 2
     - 3.26
     - 3.25
     - 3.26
     - 3.25
   * - Fold mirror M8, M9
     - 2
     - 1.73
     - 1.74
     - 1.73
     - 1.74
   * - NMOS mirrors M3, M4, M6, M7
     - 18
     - 0.90
     - 0.90
     - 0.90
     - 0.90
   * - Tail M5
     - 6
     - 0.03
     - 0.01
     - 0.03
     - 0.01
   * - Bias mirrors
     - 15
     - 0.15
     - 0.12
     - 0.14
     - 0.12
   * - LTE buffer M11 to M15
     - 5
     - 0.57
     - 74.32
     - 0.59
     - 140.10
   * - Divider resistors
     - 121
     - 1.24
     - 1.25
     - 1.24
     - 1.25
   * - Other devices
     - 67
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - All devices
     - 236
     - 4.23
     - 73.16
     - 4.23
     - 139.95
   * - Root sum of squares
     - 
     - 4.03
     - 74.43
     - 4.04
     - 140.16
   * - Sign-off configuration
     - 
     - 4.23
     - 73.16
     - 4.23
     - 139.95

.. mismatch table ends

The output sigma is 4.23 mV at both supplies, a 3 sigma spread of 12.7 mV against the budget
of 18.6 mV. The pair (86 um2 each, 1.6 mV input-referred) is now the largest term and the fold
mirror (134 um2 each) the second. The root sum of squares of the groups is 5% under the whole.
The sigma of ``vout_max_v`` in the LTE buffer group, the copies with every device drawn and the
sign-off run comes from sample 7 alone (section 5). Without it the sign-off run gives 4.34 mV
at 1.62 V and 4.37 mV at 1.98 V, and a mean plus 3 sigma of 1.2239 and 1.2252 V.

4. First cut
------------

The first cut had the pair at 60 um2 each (W 60, L 1) and the fold mirror at 14.4 um2 each
(W 16, L 0.9). The same script, run at 1.98 V alone on those cells
(``python3 scripts/mismatch_groups.py --vdd 1.98 -j 1 --normal``), gave the figures below, in mV.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - min, 1.98 V
     - max, 1.98 V
   * - Input pair M1, M2
     - 2
     - 3.93
     - 3.92
   * - Fold mirror M8, M9
     - 2
     - 6.44
     - 6.43
   * - NMOS mirrors M3, M4, M6, M7
     - 16
     - 0.61
     - 0.61
   * - Tail M5
     - 6
     - 0.03
     - 0.01
   * - Bias mirrors
     - 15
     - 0.15
     - 0.14
   * - LTE buffer M11 to M15
     - 5
     - 0.47
     - 0.90
   * - Divider resistors
     - 121
     - 1.27
     - 1.29
   * - Other devices
     - 67
     - 0.00
     - 0.00
   * - All devices
     - 234
     - 8.33
     - 8.35
   * - Root sum of squares of the groups
     -
     - 7.69
     - 7.71
   * - Sign-off configuration
     -
     - 8.33
     - 8.35

The copies with every device drawn gave exactly the sign-off figures, sample by sample. The
root sum of squares of the separate groups is 8% under the whole, which is within the
uncertainty of a sigma from 30 samples (about 13%). The fold mirror (3.2 mV input-referred) and
the pair (1.9 mV) made up 95% of the variance, which is why both were enlarged.

5. Notes
--------

Adding devices to a cell moves every later draw, so a sample number names a different circuit
after such a change. With the present amplifier, sample 7 of the ``dc`` testbench at tt and
1.98 V starts the load sweep at VIN (1.978 V) through a false state of the LTE buffer, and it
does so at 1.62 V as well. The draw of M11 to M15 alone is enough, so the sample inflates the
sigma of ``vout_max_v`` in the LTE buffer group, in the copies with every device drawn and in the
sign-off run. The state and the run that located it are described in the note on the regulator held
at VIN by one mismatch sample.
