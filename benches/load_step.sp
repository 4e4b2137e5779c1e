* ----------------------------------------------------------------------------
* load_step.sp  0 to 50 mA load step and back, 100 ns edges
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor
.include $ROOT/benches/capacitor.spice

* load step and release
.include $ROOT/benches/step_load.spice

.options reltol=1e-4 vntol=1e-7 abstol=1e-12
.control
set num_threads=1
save v(vout)
tran 5n 760u 0 20n
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end

* curve for the datasheet, 2000 points on a 20 ns grid around each edge
set stepplot = $curplot
setplot new
let index = vector(4000)
let grid = 5u + 20n * index + 650u * (index ge 2000)
setscale grid
let vout_curve = interpolate({$stepplot}.v(vout))
wrdata load_step.txt vout_curve
setplot $stepplot

* levels and settling before each edge
let vsentinel = 1e9
let v_idle_a = vsentinel
let v_idle_b = vsentinel
let v_load_a = vsentinel
let v_load_b = vsentinel
meas tran v_idle_a find v(vout) at=8u
meas tran v_idle_b find v(vout) at=9.9u
meas tran v_load_a find v(vout) at=680u
meas tran v_load_b find v(vout) at=699.9u

* excursions after each edge
let v_min = vsentinel
let v_max = -vsentinel
meas tran v_min min v(vout) from=10u to=699.9u
meas tran v_max max v(vout) from=700u to=760u

if v_idle_a >= vsentinel | v_idle_b >= vsentinel | v_load_a >= vsentinel
  echo "error: a level measure found nothing"
  quit 1
end
if v_load_b >= vsentinel | v_min >= vsentinel | v_max <= -vsentinel
  echo "error: an excursion measure found nothing"
  quit 1
end

* drift over each reading window, in uV/us
let drift_idle = abs(v_idle_b - v_idle_a) / 1.9 * 1e6
let drift_load = abs(v_load_b - v_load_a) / 19.9 * 1e6
echo "drift_idle_uv_per_us = $&drift_idle"
echo "drift_load_uv_per_us = $&drift_load"
if drift_idle > 0.5
  echo "error: output not settled at no load"
  quit 1
end
if drift_load > 0.5
  echo "error: output not settled at 50 mA"
  quit 1
end

let undershoot = (v_idle_b - v_min) * 1e3
let overshoot = (v_max - v_load_b) * 1e3
let error_idle = abs(v_idle_b - 1.2) * 1e3
let error_load = abs(v_load_b - 1.2) * 1e3
let vout_error = error_idle
if error_load > error_idle
  let vout_error = error_load
end
let vout_idle = v_idle_b
let vout_load = v_load_b
echo "vout_idle_v = $&vout_idle"
echo "vout_load_v = $&vout_load"
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "vout_error_mv = $&vout_error"

* release, back within 5 mV of the no-load level after the 50 to 0 mA edge
* The last sample outside the band is found from the vectors, because a
* measure that finds no crossing would void the run.
let outside = (abs(v(vout) - v_idle_b) gt 5m) * (time ge 700u)
let t_out = vecmax(outside * time)
if t_out < 759u
  let release = 0
  if t_out > 0
    let release = (t_out - 700u) * 1e6
  end
  echo "release_us = $&release"
else
  let over = (v(vout)[length(time) - 1] - v_idle_b) * 1e3
  echo "release: still $&over mV from the no-load level at 760 us"
end
.endc
.end
