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
Xbias    vin vss ibias vbp ibp ibn ibf bias_mirrors
Xamp     vin vss fb target ea vbp error_amp
Xbuf     vin vss ea gate ibp ibn n2 n2 lte_buffer
Xpass    vin gate vout pass_device
Xdiv     vout fb vss divider
Xsoft    vin vss vref target soft_start
Xclamp   vin vss ea gate_c vout_c ib_c ceiling_clamp
Vpullup  gate_c gate   0
Vshunt   vout   vout_c 0
Vsink    ib_c   ibf    0
Iload    vout   0      0

* ----------------------------------------------------------------------------
* Clamp alone, ea swept
* ----------------------------------------------------------------------------
Ibias2   vin    ibias2 2u
Xbias2   vin vss ibias2 vbp2 ibp2 ibn2 ibf2 bias_mirrors
Xclamp2  vin vss ea2 gate2 vout2 ibf2 ceiling_clamp
Vea2     ea2    0      0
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

.options noopiter

.control
set num_threads=1
save vin supply ea ea2 vout xclamp.x vpullup#branch vshunt#branch vsink#branch
+ vgate2#branch vout3#branch vdiv3#branch

* ----------------------------------------------------------------------------
* Trip level
* ----------------------------------------------------------------------------
op
let vin_v = v(vin)
let ceiling = vin_v - 0.12
let leak = 1e6 * i(Vout3)
let divider = -1e6 * i(Vdiv3)
set vin_v = $&vin_v
echo "ceiling_v = $&ceiling"
echo "ceiling_leak_ua = $&leak"
echo "divider_ua = $&divider"

* The trip is where the detector steers half of its sink into X, read as
* half of the pull-up current with ea at VIN.
let bottom = vin_v - 0.6
set bottom = $&bottom
dc Vea2 $bottom $vin_v 2m
let points = length(v(ea2))
if points < 300
  echo "error: ea sweep did not finish"
  quit 1
end
let pullup2 = -1e6 * i(Vgate2)
let full = pullup2[points - 1]
let half = full / 2
let vsentinel = 1e9
let trip = vsentinel
meas dc trip find v(ea2) when pullup2=$&half cross=1
if trip >= vsentinel
  echo "error: the pull-up never reached half its full current"
  quit 1
end
echo "pullup_full_ua = $&full"
echo "trip_v = $&trip"
.endc
.end
