error_amp testbench: DC transfer, operating point and open-loop AC
* ----------------------------------------------------------------------------
* error_amp.sp  error amplifier gain, swing, headroom and offset
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.spice
VIDD  vin   vamp  0

XBIAS vin 0 ibias vbp ibp ibn ibf bias_mirrors

* ibf held near the ceiling clamp's tail node, so it sinks its 2 uA as in
* the regulator
VIBF ibf 0 0.9

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------
* fb through the divider's source resistance, vref through its 1 kOhm
VFB   fbsrc 0     dc 0.6 ac 1
RFB   fbsrc inp   40k

XDUT vamp 0 inp vref out vbp error_amp

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
* LTE buffer on the pass device, VOUT held at 1.2 V
XLTE  vin 0 out gate ibp ibn n2 n2 lte_buffer
XPASS vin gate vhold pass_device
VHOLD vhold 0 1.2

* ----------------------------------------------------------------------------
* Tail replica
* ----------------------------------------------------------------------------
* One tail unit outside the amplifier, on its vbp with its drain held at the
* tail node, gives the tail's saturation voltage. Devices inside a drawn cell
* are renumbered by the extraction and cannot be probed.
ETAIL trep 0 xdut.tail 0 1
XTREP trep vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1

* ----------------------------------------------------------------------------
* DC transfer
* ----------------------------------------------------------------------------
dc vfb 0.49 0.71 0.2m
let balance = v(out) - v(xdut.n3)
let half_vin = v(vin)[0]/2
let vbal = -1
let vmid = -1
meas dc vbal when balance=0
meas dc vmid when v(out)=$&half_vin
meas dc out_low_v  find v(out) at=0.5
meas dc out_high_v find v(out) at=0.7
if vbal < 0
  echo "error: mirror balance point not found"
  quit 1
end
if vmid < 0
  echo "error: mid-supply output not found"
  quit 1
end
let offset_mv     = (vbal - 0.6)*1000
let offset_mid_mv = (vmid - 0.6)*1000
set out_low_v = $&out_low_v
set out_high_v = $&out_high_v
set offset_mv = $&offset_mv
set offset_mid_mv = $&offset_mid_mv
set vbal = $&vbal

* swing at 20 mV of input error either side of balance
let vup = vbal + 0.02
let vdown = vbal - 0.02
let out_up_v = -1
let out_down_v = -1
let vin_up_v = -1
meas dc out_up_v find v(out) at=$&vup
meas dc vin_up_v find v(vin) at=$&vup
meas dc out_down_v find v(out) at=$&vdown
if out_up_v < 0
  echo "error: output 20 mV above balance not found"
  quit 1
end
if out_down_v < 0
  echo "error: output 20 mV below balance not found"
  quit 1
end
if vin_up_v < 0
  echo "error: supply 20 mV above balance not found"
  quit 1
end
let ceiling_gap = vin_up_v - out_up_v
set out_up_v = $&out_up_v
set out_down_v = $&out_down_v
set ceiling_gap_v = $&ceiling_gap

* ----------------------------------------------------------------------------
* Operating point at balance
* ----------------------------------------------------------------------------
alter vfb dc = $vbal
op
let out_bal_v    = v(out)
let iamp_ua      = i(vidd)*1e6
let tail_vsd     = v(vin) - v(xdut.tail)
let tail_vdsat   = @m.xtrep.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_headroom_v = tail_vsd - tail_vdsat
let pair_vsg     = v(xdut.tail) - v(inp)
let pair_vsd     = v(xdut.tail) - v(xdut.n1)
set out_bal_v = $&out_bal_v
set iamp_ua = $&iamp_ua
set tail_headroom_v = $&tail_headroom_v
set tail_vsd = $&tail_vsd
set tail_vdsat = $&tail_vdsat
set pair_vsg = $&pair_vsg
set pair_vsd = $&pair_vsd

* ----------------------------------------------------------------------------
* Open-loop AC at balance
* ----------------------------------------------------------------------------
ac dec 40 10 1g
let hd     = v(out)/(v(inp) - v(vref))
let hd_db  = db(hd)
let hd_ph  = cph(hd)*180/pi
let hin_db = db(v(inp)/v(fbsrc))
let gain_db = hd_db[0]
let g3 = gain_db - 3
let f2_hz = -1
let ugf_hz = -1
let fin_hz = -1
meas ac f2_hz  when hd_db=$&g3 fall=1
meas ac ugf_hz when hd_db=0 fall=1
meas ac fin_hz when hin_db=-3 fall=1
if f2_hz < 0
  echo "error: f2 not found"
  quit 1
end
if ugf_hz < 0
  echo "error: unity-gain frequency not found"
  quit 1
end
if fin_hz < 0
  echo "error: input pole not found"
  quit 1
end
meas ac ugf_phase_deg find hd_ph at=$&ugf_hz

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "gain_db = $&gain_db"
echo "f2_hz = $&f2_hz"
echo "ugf_hz = $&ugf_hz"
echo "ugf_phase_deg = $&ugf_phase_deg"
echo "fin_hz = $&fin_hz"
echo "out_low_v = $out_low_v"
echo "out_high_v = $out_high_v"
echo "out_up_20mv_v = $out_up_v"
echo "out_down_20mv_v = $out_down_v"
echo "ceiling_gap_v = $ceiling_gap_v"
echo "out_bal_v = $out_bal_v"
echo "tail_headroom_v = $tail_headroom_v"
echo "tail_vsd_v = $tail_vsd"
echo "tail_vdsat_v = $tail_vdsat"
echo "pair_vsg_v = $pair_vsg"
echo "pair_vsd_v = $pair_vsd"
echo "offset_mv = $offset_mv"
echo "offset_mid_mv = $offset_mid_mv"
echo "iamp_ua = $iamp_ua"
.endc
.end
