.. ----------------------------------------------------------------------------
.. amp_damper_strip_model.rst  damper resistor high in the extracted netlist
.. ----------------------------------------------------------------------------

Damper resistor high in the extracted netlist
=============================================

The schematic gave the damper RD as one scalable res_high_po of W 0.35, L 256, which is
250 kOhm at tt. The layout first drew it as sixteen 16 um strips of the kit's fixed-width
0.35 um resistor, and the extraction reports those strips by their own model, at
1112 Ohm/um and 590 Ohm a strip against 973 Ohm/um for the scalable device. RD read
294 kOhm, 18 % high, and LVS passed, because both descriptions have a total length of
256 um.

With that layout the regulator's phase margin at tt, 50 mA and ESR 0 fell from 48.8 deg
(schematic before the layout) to 45.2 deg (``signoff sim signoff/citron_rail.toml loop
--corner tt --at iload=0.05 --at esr=0`` with the extracted amplifier). The schematic with
L 301, the same 294 kOhm on the scalable model, gave 45.8 deg.

The strips are now 13.52 um, which keeps 250 kOhm on the fixed-width model, and the
schematic gives RD as the same sixteen fixed-width strips, so that schematic and extracted
runs use one model. The same run then gives 48.0 deg extracted and 50.6 deg on the
schematic.
