* ----------------------------------------------------------------------------
* dc.sp  output over load 0 to 50 mA, both ends of the gate window
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias
Vsrc  vsrc  0     {vdd}
Rsrc  vsrc  vin   0.1
Vrefs vrefs 0     0.6
Rref  vrefs vref  1k
Ibias vin   ibias 2u
Vret  vss   0     0

* regulator, sensed at the load
Xreg vin vout vout vref ibias vss citron_ldo
Iload vout 0 0

* Gate ceiling. A second buffer and pass device, with ea held at the
* amplifier's conductance ceiling (VIN - 0.12 V) and the output held at
* 1.2 V, give the pass leakage there against a divider at the same output.
Xwbias   vin vss ibias_w vbp_w ibp_w ibn_w ibf_w bias_mirrors
Ibias_w  vin ibias_w 2u
Eceil    ea_w  0 vin 0 1
Vceil    ea_w  ea_c 0.12
Xwbuf    vin vss ea_c gate_w ibp_w ibn_w n2_w n2_w lte_buffer
Xwpass   vin gate_w vout_w pass_device
Vwout    vout_w 0 1.2
Xwdiv    top_w fb_w vss divider
Vwdiv    top_w 0 1.2

* M13's current, read as the current of a copy of R3's four strips held at
* each N2 voltage. Device probes do not reach into an extracted buffer.
E13      r13   0 xreg.n2 0 1
XR13A    r13   r13b 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13B    r13b  r13c 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13C    r13c  r13d 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13D    r13d  0    0 sky130_fd_pr__res_high_po_1p41 l=28.5
E13w     r13_w 0 n2_w 0 1
XR13wA   r13_w r13wb 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13wB   r13wb r13wc 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13wC   r13wc r13wd 0 sky130_fd_pr__res_high_po_1p41 l=28.5
XR13wD   r13wd 0     0 sky130_fd_pr__res_high_po_1p41 l=28.5

.control
set num_threads=1
save v(vout) v(vin) v(xreg.gate) v(xreg.ea) v(xreg.n2) v(xreg.xamp.tail)
+ gate_w ea_c n2_w vwout#branch vwdiv#branch e13#branch e13w#branch
let points = 0
dc Iload 0 50m 1m
let points = length(v(vout))
if points < 51
  echo "error: load sweep did not finish"
  quit 1
end

* output over the load band
let vout_min = vecmin(v(vout))
let vout_max = vecmax(v(vout))
let load_reg = (v(vout)[0] - v(vout)[50]) * 1e3
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"
echo "load_reg_mv = $&load_reg"

* low end, 50 mA
let i13 = -1e6 * i(E13)
let gate = v(xreg.gate)[50]
let ea = v(xreg.ea)[50]
let n2 = v(xreg.n2)[50]
let i13_full = i13[50]
let tail_vsd = v(vin)[50] - v(xreg.xamp.tail)[50]
echo "gate_v = $&gate"
echo "ea_v = $&ea"
echo "n2_v = $&n2"
echo "i13_ua = $&i13_full"
echo "tail_vsd_v = $&tail_vsd"

* no load
let gate = v(xreg.gate)[0]
let ea = v(xreg.ea)[0]
let n2 = v(xreg.n2)[0]
let i13_none = i13[0]
let headroom = v(vin)[0] - v(xreg.ea)[0]
echo "gate_noload_v = $&gate"
echo "ea_noload_v = $&ea"
echo "n2_noload_v = $&n2"
echo "i13_noload_ua = $&i13_none"
echo "ea_headroom_noload_v = $&headroom"

* high end, gate ceiling
let i13_w = -1e6 * i(E13w)
let gate = v(gate_w)[0]
let i13_top = i13_w[0]
let leak = 1e6 * i(Vwout)[0]
let divider = -1e6 * i(Vwdiv)[0]
let ratio = leak / divider
echo "ceiling_gate_v = $&gate"
echo "ceiling_i13_ua = $&i13_top"
echo "ceiling_leak_ua = $&leak"
echo "divider_ua = $&divider"
echo "ceiling_leak_ratio = $&ratio"
.endc
.end
