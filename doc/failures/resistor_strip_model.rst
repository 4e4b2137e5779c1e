.. ----------------------------------------------------------------------------
.. resistor_strip_model.rst  drawn resistors read high on their own model
.. ----------------------------------------------------------------------------

Drawn resistors read high on their own model
============================================

The schematics gave every high-resistance poly resistor as the scalable ``res_high_po``
with its width. The layouts draw them as strips of the kit's fixed-width devices
(``res_high_po_0p35`` and ``res_high_po_1p41``), and the extraction reports the strips by
those models. LVS matched, because resistor bodies are not compared, but the extracted
values came out higher than the schematic's at the same length. Single-device operating
points at tt gave the figures below.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Schematic, scalable model
     - First layout, fixed-width strips
   * - RN, RP (bias mirrors)
     - 88.4 kOhm, L 90
     - 106 kOhm, nine strips of 10 um
   * - R3 (LTE buffer)
     - 27.3 kOhm, L 120
     - 28.6 kOhm, four strips of 30 um
   * - Rc1, Rc2 (LTE buffer)
     - 1.46 MOhm, L 1505
     - 1.70 MOhm, 35 strips of 43 um

The circuit was tuned to the resistances, so those were kept. The strips are now 8.2 um,
28.5 um and 37 um, which give 88.5 kOhm, 27.3 kOhm and 1.46 MOhm on the fixed-width models,
and each schematic lists the same strips of the same device, so the schematic and the
extracted netlist use one model. The damper of the error amplifier had met the same fault
first (Damper resistor high in the extracted netlist). The testbenches that read M13's
current through a copy of R3 use the same four strips.
