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

The error amplifier, the LTE buffer and the bias mirrors are taken from their sign-off
extraction (``signoff extract``), as in every row, and the copies are handed to ``signoff
sim`` as the cells' extracted netlists. The extraction gives every finger a device of its own
under a new name, so each extracted device is put in the group of the schematic instance with
the same model and nets (its gate, and its drain and source in either order). A device that
matches no instance by its nets, such as a resistor strip between unnamed nets or a dummy,
joins a group only where every instance of its model in the cell belongs to it. The other
cells are schematics.

::

    make mismatch

The figures are the standard deviation over 30 samples (with n - 1, as in the 3 sigma rows) of
``vout_min_v`` and ``vout_max_v`` from the ``dc`` testbench at tt, run as
``signoff sim build/mismatch/GROUP.toml dc --corner tt --at vdd=1.62,1.98 --samples 30 -j 4``.
The last row is the sign-off configuration itself, run as
``signoff sim signoff/citron_rail.toml dc --corner tt --at vdd=1.62,1.98 --samples 30 -j 4``.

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

The table below is written by ``make mismatch`` at commit 2311cac (the circuit of commit
357789f), with the three drawn blocks extracted. Sigma is given in mV, and the devices are
counted as extracted, one a finger.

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
     - 8
     - 2.73
     - 2.73
     - 2.73
     - 2.73
   * - Fold mirror M8, M9
     - 16
     - 3.06
     - 3.08
     - 3.07
     - 3.08
   * - NMOS mirrors M3, M4, M6, M7
     - 40
     - 0.98
     - 0.97
     - 0.98
     - 0.97
   * - Tail M5
     - 6
     - 0.03
     - 0.02
     - 0.03
     - 0.01
   * - Bias mirrors
     - 35
     - 0.14
     - 0.09
     - 0.13
     - 0.08
   * - LTE buffer M11 to M15
     - 82
     - 0.35
     - 0.31
     - 0.28
     - 0.31
   * - Divider resistors
     - 121
     - 1.98
     - 2.01
     - 1.99
     - 2.01
   * - Other devices
     - 195
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - All devices
     - 503
     - 4.20
     - 4.22
     - 4.20
     - 4.23
   * - Root sum of squares
     - 
     - 4.67
     - 4.69
     - 4.67
     - 4.69
   * - Sign-off configuration
     - 
     - 4.20
     - 4.22
     - 4.20
     - 4.23

.. mismatch table ends

The output sigma is 4.2 mV at both supplies, a 3 sigma spread of 12.6 mV against the budget
of 18.6 mV. The fold mirror (134 um2 each) is now the largest term at 3.1 mV, the pair (86 um2
each) the second at 2.7 mV and the divider the third at 2.0 mV. The root sum of squares of the
groups is 11 % over the whole, about the uncertainty of a sigma from 30 samples (13 %). The
copies with every group drawn give exactly the sign-off configuration's figures, so the copies
and the mapping of extracted devices to groups change nothing else. With the blocks extracted
the whole is 4.2 mV, where the same script on the schematic before the layout gave 5.7 mV, and
the pair reads 2.7 against 3.3 mV. Part of that move can be the uncertainty of a sigma from 30
samples, and this run alone does not separate it from the layout's effect.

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
