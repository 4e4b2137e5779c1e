* ----------------------------------------------------------------------------
* iq.sp  quiescent current from the regulator's ground return
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Iload vout 0    {iload}

* Trapezoidal integration rang numerically around the 1 nH and the pass
* device's drain at 0.1 mA, with steps under 1 ps for minutes, so Gear is used.
.options reltol=1e-4 vntol=1e-7 abstol=1e-12 method=gear
.control
set num_threads=1
save v(vout) i(Vret)
tran 10n 20u
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end

let vsentinel = 1e9
let v_early = vsentinel
let v_late = vsentinel
let i_return = vsentinel
meas tran v_early find v(vout) at=10u
meas tran v_late find v(vout) at=20u
meas tran i_return avg i(Vret) from=10u to=20u
if v_early >= vsentinel | v_late >= vsentinel | i_return >= vsentinel
  echo "error: a measure found nothing"
  quit 1
end

* drift over the averaging window, in uV/us
let drift = abs(v_late - v_early) / 10 * 1e6
echo "drift_uv_per_us = $&drift"
if drift > 0.5
  echo "error: output not settled"
  quit 1
end

* the return current flows from vss through Vret to ground
let iq = i_return * 1e6
let vout_v = v_late
echo "vout_v = $&vout_v"
echo "iq_ua = $&iq"
.endc
.end
