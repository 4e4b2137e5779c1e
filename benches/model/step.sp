Model block runs: the transistor load step, 0 to 50 mA
* ----------------------------------------------------------------------------
* step.sp  whole regulator on a 0 to 50 mA step, 100 ns edge
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/citron_ldo.top.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator, sensed at the load
Xreg vin vout vout vref ibias vss citron_ldo

* off-chip capacitor
Cout vout cesr 1u
Resr cesr cesl {max(esr, 1e-6)}
Lesl cesl 0    1n

* the same edge as the load-step testbench, whose minimum comes within 2 us
Iload vout 0 PWL(0 0 10u 0 10.1u 50m)

.options reltol=1e-4 vntol=1e-7 abstol=1e-12
.control
set num_threads=1
save v(vout)
tran 5n 16u 0 20n
wrdata step v(vout)
.endc
.end
