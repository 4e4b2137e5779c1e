enable testbench: start-up from en and a short toggle at its load
* ----------------------------------------------------------------------------
* enable.sp  start-up from en with VIN present, and a toggle
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias source
Vsupply  supply  0      {vdd}
Rsupply  supply  vin    0.1
Vrefs    vrefs   0      0.6
Rref     vrefs   vref   1k
.include $ROOT/benches/bias_source.spice
Vret     vss     0      0

* en rises at 10 us, falls for 2 us at 170 us and rises again
.param t_on = 10u
.param t_off = 170u
.param t_back = 172u
Ven   en_src 0 PWL(0 0 {t_on} 0 {t_on + 100n} {vdd} {t_off} {vdd} {t_off + 100n} 0
+                  {t_back} 0 {t_back + 100n} {vdd})
Ren   en_src en 1k

* regulator, sensed at the load
Xreg vin vout vout vref ibias_src en vss citron_ldo

* off-chip capacitor and a resistive load; no load is 1.2 MOhm
.include $ROOT/benches/capacitor.spice
Rload vout 0 {1.2 / max(iload, 1e-6)}

.options method=gear
.control
set num_threads=1
save v(vout) v(en) v(vin)
tran 20n 330u
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end

* start-up: from en passing half of VIN to VOUT within 3 % for good
let vsentinel = 1e9
let half = v(vin)[0] / 2
let t_en = vsentinel
let peak = vsentinel
let t_low = vsentinel
let t_high = -vsentinel
let v_settled = vsentinel
meas tran t_en when v(en)=$&half rise=1
meas tran peak max v(vout) from=0 to=170u
meas tran t_low when v(vout)=1.164 cross=last from=0 to=170u
meas tran t_high when v(vout)=1.236 cross=last from=0 to=170u
meas tran v_settled find v(vout) at=168u
if t_en >= vsentinel | peak >= vsentinel | t_low >= vsentinel | v_settled >= vsentinel
  echo "error: start-up from en did not reach the band"
  quit 1
end
if v_settled < 1.164 | v_settled > 1.236
  echo "error: output outside the band before the toggle"
  quit 1
end
let t_settle = t_low
if t_high > t_low
  let t_settle = t_high
end
let startup = (t_settle - t_en) * 1e6
echo "startup_us = $&startup"
echo "startup_peak_v = $&peak"

* toggle: en low for 2 us, then high
let t_back = vsentinel
let dip = vsentinel
let peak2 = vsentinel
let t_low2 = vsentinel
let t_high2 = -vsentinel
let v_end = vsentinel
meas tran t_back when v(en)=$&half rise=2
meas tran dip min v(vout) from=170u to=330u
meas tran peak2 max v(vout) from=170u to=330u
meas tran t_low2 when v(vout)=1.164 cross=last from=170u to=330u
meas tran t_high2 when v(vout)=1.236 cross=last from=170u to=330u
meas tran v_end find v(vout) at=330u
if t_back >= vsentinel | dip >= vsentinel | peak2 >= vsentinel | t_low2 >= vsentinel | v_end >= vsentinel
  echo "error: restart after the toggle did not reach the band"
  quit 1
end
if v_end < 1.164 | v_end > 1.236
  echo "error: output outside the band after the toggle"
  quit 1
end
let t_settle2 = t_low2
if t_high2 > t_low2
  let t_settle2 = t_high2
end
let restart = (t_settle2 - t_back) * 1e6
echo "toggle_dip_v = $&dip"
echo "restart_us = $&restart"
echo "restart_peak_v = $&peak2"
.endc
.end
