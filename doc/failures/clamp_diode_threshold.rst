.. ----------------------------------------------------------------------------
.. clamp_diode_threshold.rst  clamp X load on a standard-threshold PMOS
.. ----------------------------------------------------------------------------

Clamp X load on a standard-threshold PMOS
=========================================

The first ceiling clamp loaded X with a pfet_01v8 diode of W 1, L 2. With ea at VIN at ff_hot
and 1.98 V it pulled X down to 1.054 V, 2 mV over the tail node, so the ea side of the pair sat
in triode and the pull-up gave 0.31 uA in place of about 4 uA. The diode and its copies (the
pull-up and the shunt driver) now use pfet_01v8_lvt, as the bias mirrors and the amplifier do.
