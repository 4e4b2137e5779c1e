.. ----------------------------------------------------------------------------
.. clamp_copy_leakage.rst  clamp shunt carrying the PMOS copies' leakage
.. ----------------------------------------------------------------------------

Clamp shunt carrying the PMOS copies' leakage
=============================================

With the lvt copies at L 0.5 the clamp's shunt drew 42 uA at ff_hot and 1.98 V with ea
0.6 V under VIN, where the detector is off. The shunt driver's off current, about 0.1 uA, is
multiplied by the shunt mirror's ratio of 400. The copies and the X diode went to L 2, which
took the idle shunt current there to 1.15 uA.
