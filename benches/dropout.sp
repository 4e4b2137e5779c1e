* ----------------------------------------------------------------------------
* dropout.sp  output against falling VIN at the set load
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor and load
* Once the output has collapsed, the ideal load pulls it under ground. Only
* the sweep's first part, down to 3 % under the reference, is read.
.include $ROOT/benches/capacitor.spice
Iload vout 0    {iload}

.control
set num_threads=1
save v(vin) v(vout) v(supply)

* ----------------------------------------------------------------------------
* Reference at the corner's VIN
* ----------------------------------------------------------------------------
* The output is judged against its own level at the corner's VIN, so the
* figures hold the dropout alone and leave out the line regulation.
op
let vstart = v(supply)
let vout_ref = v(vout)
let vin_ref = v(vin)
echo "vin_ref_v = $&vin_ref"
echo "vout_ref_v = $&vout_ref"
let level_1 = 0.99 * vout_ref
let level_3 = 0.97 * vout_ref
set level_1 = $&level_1
set level_3 = $&level_3

* ----------------------------------------------------------------------------
* VIN swept down
* ----------------------------------------------------------------------------
* The sweep goes on to 1.0 V, because at ff_hot with 50 mA the output is
* still within 3 % of its reference with VIN at 1.2 V.
let points = 0
dc Vsupply $&vstart 1.0 -5m
let points = length(v(vout))
if points < 60
  echo "error: supply sweep did not finish"
  quit 1
end
wrdata dropout.txt v(vin) v(vout)

let vsentinel = 1e9
let vin_1 = vsentinel
let vin_3 = vsentinel
meas dc vin_1 find v(vin) when v(vout)=$level_1 fall=1
meas dc vin_3 find v(vin) when v(vout)=$level_3 fall=1
if vin_1 >= vsentinel | vin_3 >= vsentinel
  echo "error: the output never fell 1 % and 3 % under its level at the corner's VIN"
  quit 1
end

let dropout_1 = (vin_1 - $level_1) * 1e3
let dropout_3 = (vin_3 - $level_3) * 1e3
echo "vin_1pct_v = $&vin_1"
echo "vin_3pct_v = $&vin_3"
echo "dropout_1pct_mv = $&dropout_1"
echo "dropout_3pct_mv = $&dropout_3"
.endc
.end
