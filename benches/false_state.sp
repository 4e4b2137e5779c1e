false_state: LTE buffer gate node with its follower held off
* ----------------------------------------------------------------------------
* false_state.sp  mirror against shunt current with M13 off
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice
.include $ROOT/benches/r3_copy.spice

* supply and bias
.include $ROOT/benches/supply.spice
Xbias    vin 0 ibias vbp ibp ibn ibf bias_mirrors

* ea at VIN, and the gate swept by a source
Xlte     vin 0 vin gate ibp ibn n2 n2 lte_buffer
Vgate    gate   0      0

* The clamp sees ea at VIN too, so its pull-up adds to M12. Its shunt is
* tied to VIN, where the state leaves the output.
Xclamp   vin 0 vin gate vin ibf ceiling_clamp

* M13's current, through a copy of R3 held at the N2 voltage
E13      r13   0 n2 0 1
XR13     r13   r3_copy

.control
set num_threads=1
save supply vin gate n2 vgate#branch e13#branch
op

* M12 and the clamp's pull-up less M15, up to 0.1 V under VIN
* The least value lies at the top of the sweep at every corner, so the gate
* is swept coarsely up to it and finely over its last 50 mV.
let top = v(supply) - 0.1
let knee = top - 0.05
set top = $&top
set knee = $&knee
dc Vgate 0 $knee 50m
let points = length(v(gate))
if points < 20
  echo "error: coarse gate sweep did not finish"
  quit 1
end
let coarse = 1e6 * vecmin(i(Vgate) - i(E13))
set coarse = $&coarse

dc Vgate $knee $top 5m
let points = length(v(gate))
if points < 10
  echo "error: fine gate sweep did not finish"
  quit 1
end
* The lvt M13 still passes a few uA at ff_hot with its gate 0.1 V above
* its source. That current is the way back into regulation, so it is added
* back to leave M12 less M15 alone.
let net = 1e6 * (i(Vgate) - i(E13))
let margin = vecmin(net)
let coarse = $coarse
if coarse < margin
  let margin = coarse
end
echo "false_state_margin_ua = $&margin"
.endc
.end
