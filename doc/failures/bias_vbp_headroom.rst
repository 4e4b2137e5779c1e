vbp reference out of headroom at ss_cold
========================================

The first PMOS reference in bias_mirrors used pfet_01v8 units (W 8, L 4) under a
wide-swing cascode. At ss_cold and 1.62 V (``signoff sim signoff/citron_rail.toml
bias_mirrors --corner ss_cold``) the diode needed a Vsg of 1.30 V, which left the
cascode gate ``pcasc`` at 0.14 V, below the source of the NMOS cascode that sinks the
branch. The sink fell into triode and ``ibn`` moved by 3.5 % over the line sweep.

The PMOS units (reference, amplifier tail and ``ibn`` source) were changed to
pfet_01v8_lvt of the same size. The reference Vsg is then 0.85 V at ss_cold, every
output stays within 0.25 % over 1.62 to 1.98 V, and the tail gets the low Vdsat
it needs.
