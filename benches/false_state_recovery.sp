* ----------------------------------------------------------------------------
* false_state_recovery.sp  regulator started from the false state
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor and the start-up load
.include $ROOT/benches/capacitor.spice
Rload vout 0 1.2k

* the state: gate low, ea and the output at VIN
.ic v(xreg.gate)=0 v(xreg.ea)={vdd} v(vout)={vdd}

.control
set num_threads=1
save v(vout) v(xreg.gate) v(xreg.ea)

* settled level from the operating point, which the .ic lines do not hold
op
let vout_settled = v(vout)
let gate_settled = v(xreg.gate)
let band_top = vout_settled + 5m
echo "settled: vout $&vout_settled V, gate $&gate_settled V"
set vout_settled = $&vout_settled
set gate_settled = $&gate_settled
set band_top = $&band_top

tran 1u 1.5m
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end

let vout_start = v(vout)[0]
let gate_start = v(xreg.gate)[0]
echo "start: vout $&vout_start V, gate $&gate_start V"

* recovery time into 5 mV of the settled level, and the error at the end
let vsentinel = 1e9
let t_gate = vsentinel
let t_band = vsentinel
let v_end = vsentinel
meas tran t_gate when v(xreg.gate)=$gate_settled cross=1
meas tran t_band when v(vout)=$band_top cross=last
meas tran v_end find v(vout) at=1.5m
if t_gate >= vsentinel | t_band >= vsentinel | v_end >= vsentinel
  echo "error: the gate or the output did not recover"
  quit 1
end

let error = 1e3 * abs(v_end - $vout_settled)
let recovery = 1e6 * t_band
echo "recovery_us = $&recovery"
echo "vout_error_mv = $&error"
.endc
.end
