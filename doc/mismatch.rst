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
     - 3.26
     - 3.26
     - 3.26
   * - Fold mirror M8, M9
     - 2
     - 2.85
     - 2.87
     - 2.86
     - 2.87
   * - NMOS mirrors M3, M4, M6, M7
     - 16
     - 0.85
     - 0.85
     - 0.85
     - 0.85
   * - Tail M5
     - 6
     - 0.03
     - 0.02
     - 0.03
     - 0.01
   * - Bias mirrors
     - 15
     - 0.14
     - 0.09
     - 0.13
     - 0.08
   * - LTE buffer M11 to M15
     - 5
     - 0.33
     - 0.29
     - 0.27
     - 0.27
   * - Divider resistors
     - 121
     - 2.01
     - 2.04
     - 2.02
     - 2.04
   * - Other devices
     - 92
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - All devices
     - 259
     - 5.68
     - 5.68
     - 5.66
     - 5.69
   * - Root sum of squares
     - 
     - 4.86
     - 4.88
     - 4.86
     - 4.88
   * - Sign-off configuration
     - 
     - 5.68
     - 5.68
     - 5.66
     - 5.69

.. mismatch table ends

The output sigma is 5.7 mV at both supplies, a 3 sigma spread of 17.0 mV against the budget
of 18.6 mV. The pair (86 um2 each, 1.6 mV input-referred) is the largest term, the fold mirror
(134 um2 each) the second and the divider the third. The divider's units were halved in length
to double its current for the high end of the gate window, which raised its term from 1.24 to
2.02 mV. The root sum of squares of the groups is 14 % under the whole, about the uncertainty of
a sigma from 30 samples (13 %). With the amplifier's output ratio at 5/3 the fold mirror's term
is 2.86 mV, against 1.73 mV with the ratio of 2 on the first-cut buffer.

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
after such a change. With the ratio of 2, sample 7 of the ``dc`` testbench at tt started the
load sweep at VIN through a false state of the LTE buffer (the note on the regulator held at VIN
by one mismatch sample). M15's ratio of 9.6 removed that state, and no sample of the present
circuit leaves regulation at tt.
