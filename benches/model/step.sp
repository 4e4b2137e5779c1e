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
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor
.include $ROOT/benches/capacitor.spice

* the load-step testbench's stimulus, whose minimum comes within 2 us of the
* step and whose release lies past this run
.include $ROOT/benches/step_load.spice

.options reltol=1e-4 vntol=1e-7 abstol=1e-12
.control
set num_threads=1
save v(vout)
tran 5n 16u 0 20n
wrdata step v(vout)
.endc
.end
