* ----------------------------------------------------------------------------
* psr.sp  supply rejection at the set load
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply with the disturbance, reference and bias
.include $ROOT/benches/supply.spice
.param supply_ac = 1

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Iload vout 0    {iload}

.control
set num_threads=1
save v(vout)
ac dec 20 100 10meg
let psr_curve = -vdb(vout)
wrdata psr.txt psr_curve

let vsentinel = 1e9
let g10k = vsentinel
let g100k = vsentinel
let g1m = vsentinel
meas ac g10k find vdb(vout) at=10k
meas ac g100k find vdb(vout) at=100k
meas ac g1m find vdb(vout) at=1meg
if g10k >= vsentinel | g100k >= vsentinel | g1m >= vsentinel
  echo "error: a measure found nothing"
  quit 1
end

let psr = -g10k
let psr_100k = -g100k
let psr_1m = -g1m
echo "psr_db = $&psr"
echo "psr_100k_db = $&psr_100k"
echo "psr_1m_db = $&psr_1m"
.endc
.end
