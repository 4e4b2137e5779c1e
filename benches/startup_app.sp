* ----------------------------------------------------------------------------
* startup_app.sp  start-up into a set load, reference and bias late
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* The default load draws 50 mA at 1.2 V. The reference and the bias current
* start source_delay after the supply ramp starts, so 0 brings them with the
* supply as in startup.sp (the reference within 1 us) and 60 us brings them
* 50 us after VIN has arrived.
.param startup_load = 24
.param source_delay = 0
.param ramp_time    = 10u
.param clock_start  = {ramp_time * 1.62 / vdd}
.param arrival      = {source_delay}
.param stop_time    = {max(arrival, ramp_time) + 150u}

* en is tied to VIN, or with en_follows = 1 held low until 5 us after the
* late sources, as a bias-good signal would hold it.
.param en_follows   = 0
.param en_time      = {source_delay + 5u}

* supply ramp, then the late sources
Vsrc  vsrc  0     PWL(0 0 {ramp_time} {vdd})
Rsrc  vsrc  vin   0.1
Vrefs vrefs 0     PWL(0 0 {source_delay + 1p} 0 {source_delay + 1u} 0.6)
Rref  vrefs vref  {vref_resistance}
Ibias vin   ibias PWL(0 0 {source_delay + 1p} 0 {source_delay + 3u} {ibias_current})
Vret  vss   0     0
Ren1  vin   en    {en_follows > 0.5 ? 1e12 : 1k}
Ven   en_src 0    PWL(0 0 {en_time} 0 {en_time + 100n} {vdd})
Ren2  en_src en   {en_follows > 0.5 ? 1k : 1e12}

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Rload vout 0    {startup_load}

* times in us, carried to the control block
Vclock   clock   0 {clock_start * 1e6}
Varrival arrival 0 {arrival * 1e6}
Vstop    stop    0 {stop_time * 1e6}

.control
set num_threads=1
save v(vin) v(vout) v(clock) v(arrival) v(stop)
op
let stop = v(stop) * 1e-6
set stop = $&stop
tran 20n $stop uic
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end
wrdata startup_app.txt v(vin) v(vout)

* settling counts from VIN at 1.62 V or from the late sources, the later
let t_start = v(clock)[0] * 1e-6
let t_arrival = v(arrival)[0] * 1e-6
if t_arrival > t_start
  let t_start = t_arrival
end

let vsentinel = 1e9
let peak = vsentinel
let v_end = vsentinel
let t_low = vsentinel
let t_high = -vsentinel
meas tran peak max v(vout) from=0 to=$stop
meas tran v_end find v(vout) at=$stop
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

* output before the late sources arrive
let v_early = vsentinel
let early_end = t_arrival - 1e-7
if t_arrival > 20u
  meas tran v_early max v(vout) from=0 to=$&early_end
  if v_early >= vsentinel
    echo "error: a measure found nothing"
    quit 1
  end
  echo "early_peak_v = $&v_early"
end

* time into the band for good
let t_settle = t_low
if t_high > t_low
  let t_settle = t_high
end
let settle = (t_settle - t_start) * 1e6
if settle < 0
  let settle = 0
end
echo "peak_v = $&peak"
echo "settle_us = $&settle"
.endc
.end
