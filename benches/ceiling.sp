ceiling testbench: pass leakage at the gate ceiling against the divider
* ----------------------------------------------------------------------------
* ceiling.sp  high end of the gate window, no load
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice
.include $ROOT/benches/r3_copy.spice

* supply and bias
.include $ROOT/benches/supply.spice
Xbias    vin vss ibias vbp ibp ibn ibf bias_mirrors

* A buffer and pass device with ea held at the amplifier's conductance
* ceiling (VIN - 0.12 V) and the output held at 1.2 V give the pass leakage
* there against a divider at the same output.
Eceil    ea_top 0 vin 0 1
Vceil    ea_top ea 0.12
Xbuf     vin vss ea gate ibp ibn n2 n2 lte_buffer
Xpass    vin gate vout pass_device
Vout     vout  0 1.2
Xdiv     top fb vss divider
Vdiv     top   0 1.2

* M13's current, through a copy of R3 held at the N2 voltage
E13      r13   0 n2 0 1
XR13     r13   r3_copy

.control
set num_threads=1
op

let i13 = -1e6 * i(E13)
let leak = 1e6 * i(Vout)
let divider = -1e6 * i(Vdiv)
let ratio = leak / divider
print v(gate) v(ea) v(n2)
echo "ceiling_gate_v = $&v(gate)"
echo "ceiling_i13_ua = $&i13"
echo "ceiling_leak_ua = $&leak"
echo "divider_ua = $&divider"
echo "ceiling_leak_ratio = $&ratio"
.endc
.end
