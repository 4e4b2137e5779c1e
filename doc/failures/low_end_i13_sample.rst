.. ----------------------------------------------------------------------------
.. low_end_i13_sample.rst  output collapse at ss_cold in one sample
.. ----------------------------------------------------------------------------

Output collapse at ss_cold, 1.62 V in one mismatch sample
=========================================================

On the joined circuit, sample 5 of the ``dc`` testbench at ss_cold and 1.62 V drives ea to
0 V at 50 mA, leaves the gate at 0.557 V and lets the output fall under the load, so the row
``vout_low`` reads 0.215 V at mean less 3 sigma (``signoff sim signoff/citron_rail.toml dc
--corner ss_cold --at vdd=1.62,1.98 --samples 30``, schematic). The other 29 samples give
1.153 V at mean less 3 sigma, and every sample holds at 1.98 V.

Cause
-----

The sample carries 18.0 uA in M13 at 50 mA, against a mean of 12.7 uA and a sigma of 2.3 uA
over the 30 samples. M13's source-gate voltage rises with its current, so the gate cannot
come down to the 0.53 V that the pass device needs at this corner, even with ea at 0 V. The
mean circuit already sits 34 mV under the amplifier's floor here (Pass gate window, section 2),
so the low end has no room for I13 at its 3 sigma high. I13 is the difference of M12's and
M15's currents, and its spread comes from the mirror devices M11, M12, M14 and M15 and from the
ibp and ibn currents of the bias mirrors.

Fix
---

Not mended. Enlarging M11 and M14 alone changes the mirror ratios, and enlarging M12 and M15
with them adds gate load to the couplings, which costs the zout ratio and the buffer's own
margin. The row stays in the pending list with I13's sigma as its own entry.
