* ----------------------------------------------------------------------------
* line_transient.sp  VIN 1.62 to 1.98 V and back, 1 us edges
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply step, reference and bias
* The step spans the whole VIN range at every corner, in place of the
* corner's own VIN, which sets nothing here but the parameter.
.param line_low  = 1.62
.param line_high = 1.98
.param line_edge = 1u
.param rise_at   = 10u
.param fall_at   = 1010u
Vsupply  supply  0      PWL(0 {line_low} {rise_at} {line_low} {rise_at + line_edge} {line_high}
+                           {fall_at} {line_high} {fall_at + line_edge} {line_low})
Rsupply  supply  vin    0.1
Vrefs    vrefs   0      0.6
Rref     vrefs   vref   {vref_resistance}
Ibias    vin     ibias  {ibias_current}
Vret     vss     0      0
Ren      vin     en     1k
Vcorner  corner  0      {vdd}

* Each level is held 1 ms, because with no load the output is pulled down
* by the divider alone and creeps for several hundred us after an edge.

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Iload vout 0    {iload}

.options reltol=1e-4 vntol=1e-7 abstol=1e-12
.control
set num_threads=1
save v(vin) v(vout)
tran 5n 2010u 0 50n
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end
wrdata line_transient.txt v(vin) v(vout)

* settled levels before each edge
let vsentinel = 1e9
let v_low_a = vsentinel
let v_low_b = vsentinel
let v_high_a = vsentinel
let v_high_b = vsentinel
let v_end = vsentinel
meas tran v_low_a find v(vout) at=8u
meas tran v_low_b find v(vout) at=9.9u
meas tran v_high_a find v(vout) at=1000u
meas tran v_high_b find v(vout) at=1009.9u
meas tran v_end find v(vout) at=2010u

* excursions after each edge
let v_max = -vsentinel
let v_min = vsentinel
meas tran v_max max v(vout) from=10u to=1009.9u
meas tran v_min min v(vout) from=1010u to=2010u

if v_low_a >= vsentinel | v_low_b >= vsentinel | v_high_a >= vsentinel
  echo "error: a level measure found nothing"
  quit 1
end
if v_high_b >= vsentinel | v_end >= vsentinel
  echo "error: a level measure found nothing"
  quit 1
end
if v_max <= -vsentinel | v_min >= vsentinel
  echo "error: an excursion measure found nothing"
  quit 1
end

* drift before each edge, in uV/us
let drift_low = abs(v_low_b - v_low_a) / 1.9 * 1e6
let drift_high = abs(v_high_b - v_high_a) / 9.9 * 1e6
echo "drift_low_uv_per_us = $&drift_low"
echo "drift_high_uv_per_us = $&drift_high"

let rise = (v_max - v_low_b) * 1e3
let fall = (v_high_b - v_min) * 1e3
let line_reg = (v_high_b - v_low_b) * 1e3
let vout_low = v_low_b
let vout_high = v_high_b
echo "vout_low_v = $&vout_low"
echo "vout_high_v = $&vout_high"
echo "line_reg_mv = $&line_reg"
echo "rise_mv = $&rise"
echo "fall_mv = $&fall"
.endc
.end
