false_state: LTE buffer gate node with its follower held off
* ----------------------------------------------------------------------------
* false_state.sp  mirror against shunt current with M13 off
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply and bias
Vsupply  supply 0      {vdd}
Rsupply  supply vin    0.1
Ibias    vin    ibias  2u
Xbias    vin 0 ibias vbp ibp ibn ibf bias_mirrors

* ea at VIN, and the gate swept by a source
Xlte     vin 0 vin gate ibp ibn n2 n2 lte_buffer
Vgate    gate   0      0

* R3 replica. M13's current is read as N2 over R3, because device probes do
* not reach a drawn buffer. The drawn R3's four strips add about 3 % of
* contact resistance, so that current reads that much high there.
Ir3      0 r3 10u
XR3      r3 0 0 sky130_fd_pr__res_high_po w=1.41 l=120

.control
set num_threads=1
save supply vin gate vgate#branch n2 r3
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
let r3 = v(r3)[0] / 10u
let net = 1e6 * (i(Vgate) + v(n2) / r3)
let margin = vecmin(net)
echo "false_state_margin_ua = $&margin"
.endc
.end
