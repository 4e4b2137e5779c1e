.. ----------------------------------------------------------------------------
.. mim_plate_double_count.rst  MIM plate-to-plate capacitance counted twice
.. ----------------------------------------------------------------------------

MIM plate-to-plate capacitance counted twice
============================================

Magic's extraction lists a wiring capacitor between the two plates of every cap_mim_m3_1,
beside the device itself (96.6 fF beside each coupling of the LTE buffer, 114.4 fF beside the
amplifier's damper). A lone 15.7 um unit, drawn by the PDK's generator with its top plate
reached through via3 on metal 4 as in the blocks (``layout/mim_unit.tcl``), was extracted
capacitance-only with ``make mim-unit`` (commit a83ca27). The model's value follows from its
expression at tt, and an ngspice AC run of the device alone at 1 MHz gave the same 502.4 fF
(that deck is not kept). The table below compares the two descriptions of the same unit.

.. list-table::
   :header-rows: 1

   * - c0 to c1
     - Per unit (fF)
     - Per um2 of capm (fF)
   * - PDK model at tt, 2.0 fF/um2 on (w + 0.15 um)(l + 0.15 um)
     - 502.4
     - 2.038
   * - Magic's plate-to-plate wiring capacitor
     - 22.45
     - 0.0911
   * - Magic's total, device and wiring
     - 524.9
     - 2.129

The model's 0.15 um growth of each side stands for the edge, about 0.15 fF per um of
perimeter (9.4 fF of the 502.4 fF).

Cause
-----

The capm plate lies between metal 3 and metal 4 and is on metal 4's net, so it shields the
two metals from each other, and the PDK's model already describes the whole device. Magic
keeps capm on a plane of its own, outside the order of planes that it searches for shields,
and so counts metal 4 over metal 3 across the unit (84 aF/um2 over the 15.3 um square of the
top-plate contact, 19.7 fF, plus the edge fringe). The same metal 3 and metal 4 drawn without
capm (``layout/mim_plates.tcl``) extract to exactly 22.45 fF, so none of it comes from the
device. The sign-off extraction therefore counts about 4.5 % of each MIM twice.

Fix
---

The sign-off extraction cannot be changed from the project. ``make plain-mim`` runs the
sign-off extraction of ``error_amp`` and ``lte_buffer`` and writes netlists of the project's
own to ``build/extracted_plain/`` (``scripts/plain_mim.py``). For each pair of nets joined by
MIM devices, 0.0911 fF/um2 times the devices' area is taken from the capacitor between those
nets, and the remainder, which is real wiring, stays. Design runs pass them with
``-D plain_error_amp=build/extracted_plain/error_amp.spice -D
plain_lte_buffer=build/extracted_plain/lte_buffer.spice``. The table below gives what is
left beside each group of units.

.. list-table::
   :header-rows: 1

   * - Nets
     - Units
     - Magic (fF)
     - Taken out (fF)
     - Left (fF)
   * - ``gp``, ``n2c`` (Cc1)
     - four of 15.7 um
     - 96.58
     - 89.79
     - 6.79
   * - ``gn``, ``n2c`` (Cc2)
     - four of 15.7 um
     - 96.58
     - 89.79
     - 6.79
   * - ``nd``, ``vss`` (damper)
     - four of 15.7 um, one of 11.2 um
     - 114.37
     - 101.21
     - 13.16

The correction lowers the coupling and damper capacitance, and costs the outer loop 0.5 deg
at ff_cold, 50 mA and ESR 0 (*Pass gate fringe*, section 3).
