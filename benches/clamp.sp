clamp testbench: trip window and currents of the ceiling clamp
* ----------------------------------------------------------------------------
* clamp.sp  ceiling clamp trip window and currents
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* ----------------------------------------------------------------------------
* Regulator with the clamp's ports probed
* ----------------------------------------------------------------------------
* The blocks are joined as in citron_ldo, with a probe in series with each
* clamp port that carries current.
Xbias    vin vss ibin vbp ibp ibn ibf bias_mirrors
Xamp     vin vss fb target ea vbp error_amp
Xbuf     vin vss ea gate ibp ibn n2 n2 lte_buffer
Xpass    vin gate vout pass_device
Xdiv     vout fb vss divider
Xsoft    vin vss vref target off soft_start
Xclamp   vin vss ea gate_c vout_c ib_c ceiling_clamp
Xen      vin vss en off ibias ibin vbp ea gate vout enable
Xlim     vin vss gate vout ea vbp off current_limit
Vpullup  gate_c gate   0
Vshunt   vout   vout_c 0
Vsink    ib_c   ibf    0
Iload    vout   0      0

* The currents over load take a minute or more of gmin stepping, so a row
* that needs only the window sets loads = 0 and skips them.
Vloads   loads_flag 0  {loads}
Rloads   loads_flag 0  1meg

* ----------------------------------------------------------------------------
* Clamp alone, ea swept
* ----------------------------------------------------------------------------
Ibias2   vin    ibias2 2u
Xbias2   vin vss ibias2 vbp2 ibp2 ibn2 ibf2 bias_mirrors
Xclamp2  vin vss ea2 gate2 vout2 ibf2 ceiling_clamp
* ea ramped from 0.6 V under VIN up to VIN
Eea2     ea2    ramp   vin 0 1
Vramp    0      ramp   PWL(0 0.6 10u 0.6 310u 0)
Vgate2   gate2  0      1.2
Vout2    vout2  0      1.2

* ----------------------------------------------------------------------------
* Pass leakage at the ceiling, output held at 1.2 V
* ----------------------------------------------------------------------------
Ibias3   vin    ibias3 2u
Xbias3   vin vss ibias3 vbp3 ibp3 ibn3 ibf3 bias_mirrors
Eceil    ea_top 0 vin 0 1
Vceil    ea_top ea3 0.12
Xbuf3    vin vss ea3 gate3 ibp3 ibn3 n23 n23 lte_buffer
Xpass3   vin gate3 vout3 pass_device
Vout3    vout3  0      1.2
Xdiv3    top3 fb3 vss divider
Vdiv3    top3   0      1.2

.control
set num_threads=1
save vin ea ea2 vout loads_flag xclamp.x xclamp2.x vpullup#branch vshunt#branch vsink#branch
+ vgate2#branch vout3#branch vdiv3#branch

* ----------------------------------------------------------------------------
* Ceiling and no-load operating point
* ----------------------------------------------------------------------------
op
let vin_v = v(vin)
let ceiling = vin_v - 0.12
let leak = 1e6 * i(Vout3)
let divider = -1e6 * i(Vdiv3)
let ea_noload = v(ea)
let loads = v(loads_flag)
echo "ceiling_v = $&ceiling"
echo "ceiling_leak_ua = $&leak"
echo "divider_ua = $&divider"
echo "ea_noload_v = $&ea_noload"
set vin_v = $&vin_v
set ceiling = $&ceiling
set ea_noload = $&ea_noload
set loads = 0
if loads > 0.5
  set loads = 1
end
* Where the pass device leaks more than the divider draws even with ea at
* the ceiling, the regulator has no no-load point of its own, and only the
* upper side of the window applies.
set leaky = 0
if leak > divider
  set leaky = 1
end

* ----------------------------------------------------------------------------
* Trip level, clamp alone
* ----------------------------------------------------------------------------
* The trip is ea with X half-way between VIN and its level with ea at VIN.
* A dc sweep solves the whole regulator again at every step, so ea is
* ramped in a transient instead, at 2 mV/us, which X follows within 2 mV.
tran 2u 310u
let points = 0
let points = length(time)
if points < 100
  echo "error: ea ramp did not finish"
  quit 1
end
let last = points - 1
let x_low = v(xclamp2.x)[last]
let x_mid = ($vin_v + x_low) / 2
let pullup_full = 1e6 * i(Vgate2)[last]
let vsentinel = 1e9
let trip = vsentinel
meas tran trip find v(ea2) when v(xclamp2.x)=$&x_mid cross=1
if trip >= vsentinel
  echo "error: X never reached mid-swing"
  quit 1
end
* gain of X over 40 mV about mid-swing
let x_above = x_mid + 20m
let x_below = x_mid - 20m
let ea_above = vsentinel
let ea_below = vsentinel
meas tran ea_above find v(ea2) when v(xclamp2.x)=$&x_above cross=1
meas tran ea_below find v(ea2) when v(xclamp2.x)=$&x_below cross=1
if ea_above >= vsentinel | ea_below >= vsentinel
  echo "error: X did not swing 20 mV either side of mid-swing"
  quit 1
end
let x_gain = 40m / (ea_below - ea_above)
echo "trip_v = $&trip"
echo "x_mid_v = $&x_mid"
echo "x_gain = $&x_gain"
echo "pullup_full_ua = $&pullup_full"

* ----------------------------------------------------------------------------
* Window
* ----------------------------------------------------------------------------
let upper = 1e3 * ($ceiling - trip)
let lower = 1e3 * (trip - $ea_noload)
let window = upper
if $leaky = 0
  if lower < upper
    let window = lower
  end
end
echo "trip_under_ceiling_mv = $&upper"
echo "trip_over_noload_mv = $&lower"
echo "window_mv = $&window"
set x_mid = $&x_mid
if $loads = 0
  quit 0
end

* ----------------------------------------------------------------------------
* Clamp currents over load
* ----------------------------------------------------------------------------
dc Iload 0 5m 100u
let points = length(v(vout))
if points < 51
  echo "error: light-load sweep did not finish"
  quit 1
end
let sink = 1e6 * i(Vsink)
let pullup = 1e6 * i(Vpullup)
let shunt = 1e6 * i(Vshunt)
let sink_0 = sink[0]
let sink_0p1 = sink[1]
let sink_1 = sink[10]
let pullup_0 = pullup[0]
let pullup_0p1 = pullup[1]
let pullup_1 = pullup[10]
let shunt_0 = shunt[0]
let shunt_0p1 = shunt[1]
let shunt_1 = shunt[10]
let vout_0 = v(vout)[0]
echo "vout_noload_v = $&vout_0"

* load at which X is mid-swing, zero where X is above it at no load
let midswing = 0
let vsentinel = 1e9
if v(xclamp.x)[0] < $x_mid
  let midswing = vsentinel
  meas dc midswing find i-sweep when v(xclamp.x)=$x_mid cross=1
  if midswing >= vsentinel
    echo "error: X stays under mid-swing up to 5 mA"
    quit 1
  end
  let midswing = 1e3 * midswing
end
echo "midswing_load_ma = $&midswing"
set sink_0 = $&sink_0
set sink_0p1 = $&sink_0p1
set sink_1 = $&sink_1
set pullup_0 = $&pullup_0
set pullup_0p1 = $&pullup_0p1
set pullup_1 = $&pullup_1
set shunt_0 = $&shunt_0
set shunt_0p1 = $&shunt_0p1
set shunt_1 = $&shunt_1

dc Iload 10m 50m 40m
let points = length(v(vout))
if points < 2
  echo "error: heavy-load sweep did not finish"
  quit 1
end
let sink = 1e6 * i(Vsink)
let pullup = 1e6 * i(Vpullup)
let shunt = 1e6 * i(Vshunt)
let sink_10 = sink[0]
let sink_50 = sink[1]
let pullup_10 = pullup[0]
let pullup_50 = pullup[1]
let shunt_10 = shunt[0]
let shunt_50 = shunt[1]

* ----------------------------------------------------------------------------
* Currents at 0, 0.1, 1, 10 and 50 mA
* ----------------------------------------------------------------------------
echo "sink_0ma_ua = $sink_0"
echo "sink_0p1ma_ua = $sink_0p1"
echo "sink_1ma_ua = $sink_1"
echo "sink_10ma_ua = $&sink_10"
echo "sink_50ma_ua = $&sink_50"
echo "pullup_0ma_ua = $pullup_0"
echo "pullup_0p1ma_ua = $pullup_0p1"
echo "pullup_1ma_ua = $pullup_1"
echo "pullup_10ma_ua = $&pullup_10"
echo "pullup_50ma_ua = $&pullup_50"
echo "shunt_0ma_ua = $shunt_0"
echo "shunt_0p1ma_ua = $shunt_0p1"
echo "shunt_1ma_ua = $shunt_1"
echo "shunt_10ma_ua = $&shunt_10"
echo "shunt_50ma_ua = $&shunt_50"

* largest output current of the clamp over the five loads
let idle = vecmax(pullup + shunt)
let light = $pullup_0 + $shunt_0
if light > idle
  let idle = light
end
let light = $pullup_0p1 + $shunt_0p1
if light > idle
  let idle = light
end
let light = $pullup_1 + $shunt_1
if light > idle
  let idle = light
end
echo "output_max_ua = $&idle"
.endc
.end
