.. ----------------------------------------------------------------------------
.. limit_float_disabled.rst  limiter integrator floating while disabled
.. ----------------------------------------------------------------------------

Limiter integrator floating while disabled
==========================================

The limiter's sinks are copied from vbp, which the enable block pulls to VIN while the
regulator is disabled. With the sinks stopped, vc was held only by leakage, and MP2's leakage
took it to 1.11 V at tt and 1.30 V at ff_hot and 1.98 V (operating points with vbp, ea and the
gate tied to VIN and no bias current). MN3 and MLD then conducted, and MLD alone drew 77 to
80 uA from VIN through ea.

An NMOS switch (MOFF, W 1, L 0.5) now holds vc at 0 V from a port ``off``, which the enable
block drives at VIN while the regulator is disabled. With it, the limiter's paths carry under
0.1 nA in the same operating points. Until the enable block is placed, the top level ties
``off`` to vss.
