ceiling testbench: pass leakage at the gate ceiling against the divider
* ----------------------------------------------------------------------------
* ceiling.sp  high end of the gate window, no load
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply and bias
Vsrc     vsrc  0     {vdd}
Rsrc     vsrc  vin   0.1
Ibias    vin   ibias 2u
Vret     vss   0     0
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

* M13's current, read as the current of a copy of R3's four strips held at
* the N2 voltage. Device probes do not reach into an extracted buffer.
E13      r13   0 n2 0 1
XR13A    r13   r13b 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13B    r13b  r13c 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13C    r13c  r13d 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13D    r13d  0    0 sky130_fd_pr__res_high_po_1p41 l=28.5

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
