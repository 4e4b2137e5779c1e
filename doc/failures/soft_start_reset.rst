.. ----------------------------------------------------------------------------
.. soft_start_reset.rst  soft start only partly reset by a short disable
.. ----------------------------------------------------------------------------

Soft start only partly reset by a short disable
===============================================

The first enable plan reset the soft start through its existing discharge switch, with the
switch's inverter taking the enable signal in place of VIN. A scratch run at ss_cold, 1.62 V
left 0.38 V on the reference filter 2 us after the disable, and the filter took 3.9 us to
fall to 0.3 V (2.0 us at tt). A short toggle of ``en`` would then restart from a partly charged
reference.

Cause
-----

The discharge switch is driven from the reference, because it must hold the filter while VIN
is still low. Its gate therefore never sees more than 0.6 V, which at ss_cold leaves it near
threshold.

Fix
---

A second switch MDE, driven from ``off`` at VIN level, empties the filter while the regulator
is disabled. The inverter keeps VIN as its input and still covers a supply that is low. The
toggle row (``signoff sim signoff/citron_rail.toml enable --corner ss_cold --at iload=0.05``)
restarts from an empty filter, with a dip to 0.558 V and 73.8 us to the band.
