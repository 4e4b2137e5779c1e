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

* M13's current, through a copy of R3 held at the N2 voltage
E13      r13   0 n2 0 1
XR13     r13   r3_copy

.control
set num_threads=1
save supply vin gate n2 vgate#branch e13#branch
op

* M12 less M15 up to 0.1 V under VIN
let top = v(supply) - 0.1
set top = $&top
dc Vgate 0 $top 5m
let points = length(v(gate))
if points < 100
  echo "error: gate sweep did not finish"
  quit 1
end
* The lvt M13 still passes a few uA at ff_hot with its gate 0.1 V above
* its source. That current is the way back into regulation, so it is added
* back to leave M12 less M15 alone.
let net = 1e6 * (i(Vgate) - i(E13))
let margin = vecmin(net)
echo "false_state_margin_ua = $&margin"
.endc
.end
