.. ----------------------------------------------------------------------------
.. lte_shunt_latch.rst  LTE buffer held off by its shunt mirror
.. ----------------------------------------------------------------------------

LTE buffer held off by its shunt mirror
=======================================

After M14 and M15 were shortened to L 0.5 for the buffer's own loop margin, two of the 30
mismatch samples of the ``dc`` testbench at ss_cold and 1.98 V (samples 17 and 22) started the
load sweep with the output at 1.93 and 1.96 V. The operating point at no load had ea at VIN,
M13 off, the gate at 1.32 V and the pass device fully on, and a 100 us transient from it did
not move, so the state is a stable one of the circuit.

With M13 off, the gate node carries only M12 and M15. M15 at L 0.5 and a drain voltage of
1.32 V passed 18.5 uA, 47% above its mirror value, and M12 at a source-drain voltage of 0.66 V
passed the same 18.5 uA. The gate therefore rested far below the voltage that turns the pass
device off, and the amplifier, already at VIN, could not turn M13 back on.

M14 and M15 were moved to L 0.75 at the same widths. Both samples then gave a highest output of
1.207 and 1.199 V, and the 120 samples of ``dc`` at 1.98 V over tt, ss_cold, ss_hot and
ff_cold stayed under 1.232 V. ff_hot still misses through its pass leakage, which hides any
such state there. The buffer's own loop kept 47.95 deg at its worst point, ss_cold with no
load, on the testbench of that time with a resistor in place of the amplifier. L 1 also cleared the two samples
but left 45.2 deg there.
