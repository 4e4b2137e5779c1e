.. ----------------------------------------------------------------------------
.. limit_sense_drain.rst  ground-referenced current sense at L 0.15
.. ----------------------------------------------------------------------------

Ground-referenced current sense at L 0.15
=========================================

The first current-limit plan fed a W 1.2 sense device into a PMOS cascode with its gate on
``vss``, so that the sense drain sat about 0.6 V above ground, and compared the sense current
with a 4 uA reference. Scratch runs of the plan gave a limiter that tripped between 29.8 and
50.4 mA with the output in regulation, and let through 230 mA to 1.6 A into a short.

Cause
-----

At L 0.15 the pass device's drain-induced barrier lowering is strong. With both drains at the
same voltage a one-finger W 10 sense device copies the pass current at 1/2250 to 1/2455 over the
five corners, and a W 1.2 device at 1/17000 to 1/24700. With the sense drain held 0.6 V above
the pass device's drain, the W 1.2 ratio moves to 1/27000 to 1/92000, and in regulation, where
the pass device has 0.42 V across it, the sense device sees twice that and overstates the
current. The narrow finger adds its own width effect. An amplifier that holds the two drains
equal has no headroom at VIN 1.62 V with the output at 1.2 V, while in a short it must reach
0 V.

Fix
---

The sense device's drain is on ``vout`` and its source reaches VIN through a small sense
resistor, so it sees the pass device's voltage less a few tens of millivolts at every output
voltage, and its current goes to the load. The set point is compared on the VIN side against a
bias current in a matched resistor (Enable and current limit, section 3).
