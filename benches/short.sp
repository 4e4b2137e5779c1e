* ----------------------------------------------------------------------------
* short.sp  output short, recovery and the limiter's trip load
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor
.include $ROOT/benches/capacitor.spice

* ----------------------------------------------------------------------------
* Short
* ----------------------------------------------------------------------------
.param short_on   = 5u
.param short_off  = 85u
.param short_edge = 100n

* The switch's resistance moves on a log scale from 1 GOhm to 10 mOhm over
* the 100 ns control ramp, so the edge is real and the step stays bounded.
Vshort  ctrl  0  PWL(0 0 {short_on} 0 {short_on + short_edge} 1
+                    {short_off} 1 {short_off + short_edge} 0)
Vsw     vout  swn 0
Ashort  %v(ctrl) (swn 0) short_switch
.model short_switch aswitch(cntl_off=0 cntl_on=1 r_off=1e9 r_on=0.01 log=TRUE)

* ----------------------------------------------------------------------------
* Trip load
* ----------------------------------------------------------------------------
* Vset gives the load in A. The load folds back under 50 mV of output, so
* that the DC sweep past the limit still has a solution.
Vset    iset  0  0
Bload   vout  0  I = v(iset) * (1 - exp(-max(v(vout), 0) / 0.05))

* With the iq testbench's vntol 1e-7 and abstol 1e-12 the first steps
* failed on the inductor's current with the sense finger at W 100, so the
* tolerances are eased to what a mA-level testbench needs.
.options reltol=1e-4 vntol=1e-6 abstol=1e-10 method=gear
.control
set num_threads=1
save v(vout) i(Vsw) v(xreg.xlim.vc) v(xreg.ea) v(xreg.gate) v(iset)

tran 50n 210u
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end
wrdata short_tran.txt v(vout) i(Vsw) v(xreg.xlim.vc) v(xreg.ea) v(xreg.gate)

* settled part of the short, its last 10 us
let vsentinel = 1e9
let i_min = vsentinel
let i_max = vsentinel
let peak = vsentinel
let v_end = vsentinel
let t_low = vsentinel
let t_high = -vsentinel
meas tran i_min min i(Vsw) from=75u to=85u
meas tran i_max max i(Vsw) from=75u to=85u
meas tran peak max v(vout) from=85u to=210u
meas tran v_end find v(vout) at=210u
meas tran t_low when v(vout)=1.164 cross=last
meas tran t_high when v(vout)=1.236 cross=last
if i_min >= vsentinel | i_max >= vsentinel | peak >= vsentinel | v_end >= vsentinel | t_low >= vsentinel
  echo "error: a measure found nothing"
  quit 1
end
if v_end < 1.164 | v_end > 1.236
  echo "error: output ends outside the band"
  quit 1
end

let short_min = i_min * 1e3
let short_max = i_max * 1e3
echo "short_min_ma = $&short_min"
echo "short_max_ma = $&short_max"
echo "recovery_peak_v = $&peak"

* into 3 % of 1.2 V for good, from the release
let t_settle = t_low
if t_high > t_low
  let t_settle = t_high
end
let settle = (t_settle - 85u) * 1e6
echo "recovery_settle_us = $&settle"

* time from the short until the switch current, the capacitor's discharge
* and then the limited pass current, stays under 200 mA
let t_over = vsentinel
meas tran t_over when i(Vsw)=0.2 cross=last from=5u to=85u
if t_over >= vsentinel
  echo "error: the short's current never crossed 200 mA"
  quit 1
end
let over = (t_over - 5u) * 1e6
echo "short_over_200_us = $&over"

* ----------------------------------------------------------------------------
* Trip
* ----------------------------------------------------------------------------
* The trip is read where vc crosses 0.3 V, under the thresholds of MN3 and
* MLD, so the limiter has not yet acted. Coarse steps first, then 1 mA
* steps about the first crossing.
dc Vset 0 300m 10m
let vsentinel = 1e9
let coarse = vsentinel
meas dc coarse when v(xreg.xlim.vc)=0.3 rise=1
if coarse >= vsentinel
  echo "error: the limiter never tripped"
  quit 1
end
let low = coarse - 10m
if low < 0
  let low = 0
end
let high = coarse + 10m
dc Vset $&low $&high 1m
let vsentinel = 1e9
let trip = vsentinel
meas dc trip when v(xreg.xlim.vc)=0.3 rise=1
if trip >= vsentinel
  echo "error: the limiter never tripped"
  quit 1
end
let trip_ma = trip * 1e3
let trip_ratio = trip / 50m
echo "trip_ma = $&trip_ma"
echo "trip_ratio = $&trip_ratio"
.endc
.end
