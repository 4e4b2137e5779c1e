.. ----------------------------------------------------------------------------
.. mismatch_factor_override.rst  kit mismatch left on by an instance override
.. ----------------------------------------------------------------------------

Instance override of mismatch_factor ignored
============================================

The first way tried to draw mismatch on one device group alone was ``mismatch_factor=0`` on the
instance line of every other kit device. A deck with three pfet_01v8_lvt devices (W 8, L 1), one
of them with the override, was run on the kit's continuous models at tt with ``MC_MM_SWITCH=1``
and seeds 1, 2 and 3. The device with the override still gave 28.26, 28.74 and 27.87 uA against
27.78 uA with mismatch off, and a res_high_po with the override varied too. ngspice gave no
warning. The kit subcircuits declare only ``mult`` on their ``.subckt`` line and ``l``, ``w``,
``nf`` and the junction terms in their own ``.param`` line, so an instance parameter of any
other name is dropped, and the global ``mismatch_factor`` stays in force.

The fix is ``mult=1e12`` on every kit instance that is not drawn. In pfet_01v8_lvt, pfet_01v8,
nfet_01v8, res_high_po and cap_mim_m3_1, ``mult`` appears only in the divisor
``sqrt(l*w*mult)`` of each mismatch term, so those devices stay at their mean value while
every random draw is still taken in the same order. On the same deck the frozen devices gave
27.775 uA at all three seeds and the drawn ones kept the draws of the first attempt exactly.
The mismatch script repeats this check on every run and stops if a frozen device varies or a
drawn one does not.
