* ----------------------------------------------------------------------------
* loop.sp  loop gain by Tian injection in the sense line
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator, its sense line broken by the probe
Xreg vin vout sense vref ibias en vss citron_ldo
Vtian sense vout DC 0 AC 0
Itian 0     sense DC 0 AC 0

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Iload vout 0    {iload}

.control
set num_threads=1
save v(sense) i(Vtian)

* voltage injection
alter Vtian acmag=1
alter Itian acmag=0
ac dec 100 1 1g
wrdata loop_v.txt v(sense) i(Vtian)

* current injection
alter Vtian acmag=0
alter Itian acmag=1
ac dec 100 1 1g
wrdata loop_i.txt v(sense) i(Vtian)
.endc
.end
