* ----------------------------------------------------------------------------
* startup.sp  supply ramp into a 1.2 kOhm load, two initial states
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

.param ramp_time = 10u
.param clock_start = {ramp_time * 1.62 / vdd}

* supply ramp; the bench bias current comes up with it
Vsrc  vsrc  0     PWL(0 0 {ramp_time} {vdd})
Rsrc  vsrc  vin   0.1
Vrefs vrefs 0     0.6
Rref  vrefs vref  1k
Ibias vin   ibias PWL(0 0 3u 2u)
Vret  vss   0     0

* en tied to VIN, so the regulator starts with the supply
Ren   vin   en    1k

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Rload vout 0    1.2k

* the clock start in us, carried to the control block
Vclock clock 0 {clock_start * 1e6}

* The first run starts every node at 0 V. The second starts from the
* operating point with VIN at 0 V and the reference already at 0.6 V.
.control
set num_threads=1
save v(vin) v(vout) v(clock) v(xreg.target)
let peak_worst = 0
let settle_worst = 0
let run = 0
repeat 2
  if run = 0
    tran 20n 160u uic
  else
    tran 20n 160u
  end
  let points = 0
  let points = length(time)
  if points < 10
    echo "error: transient did not run"
    quit 1
  end

* curves for the datasheet on an 80 ns grid
  set runplot = $curplot
  setplot new
  let grid = 80n * vector(2001)
  setscale grid
  let vin_curve = interpolate({$runplot}.v(vin))
  let vout_curve = interpolate({$runplot}.v(vout))
  if run = 0
    wrdata startup_zero.txt vin_curve vout_curve
  else
    wrdata startup_vref.txt vin_curve vout_curve
  end
  setplot $runplot

  let t_start = v(clock)[0] * 1e-6
  let target_start = v(xreg.target)[0]

  let vsentinel = 1e9
  let peak = vsentinel
  let v_end = vsentinel
  let t_low = vsentinel
  let t_high = -vsentinel
  meas tran peak max v(vout) from=0 to=160u
  meas tran v_end find v(vout) at=160u
  meas tran t_low when v(vout)=1.164 cross=last
  meas tran t_high when v(vout)=1.236 cross=last
  if peak >= vsentinel | v_end >= vsentinel | t_low >= vsentinel
    echo "error: output never reached the band"
    quit 1
  end
  if v_end < 1.164 | v_end > 1.236
    echo "error: output ends outside the band"
    quit 1
  end

* time into the band for good, from the ramp passing 1.62 V
  let t_settle = t_low
  if t_high > t_low
    let t_settle = t_high
  end
  let settle = (t_settle - t_start) * 1e6
  if settle < 0
    let settle = 0
  end
  echo "run $&run: target at 0 $&target_start V, peak $&peak V, settle $&settle us"
  if peak > peak_worst
    let peak_worst = peak
  end
  if settle > settle_worst
    let settle_worst = settle
  end
  let run = run + 1
end

echo "peak_v = $&peak_worst"
echo "settle_us = $&settle_worst"
.endc
.end
