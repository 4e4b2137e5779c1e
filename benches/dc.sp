* ----------------------------------------------------------------------------
* dc.sp  output over load 0 to 50 mA, low end of the gate window
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice
.include $ROOT/benches/r3_copy.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo
Iload vout 0 0

* M13's current, through a copy of R3 held at the N2 voltage
E13      r13   0 xreg.n2 0 1
XR13     r13   r3_copy

* Newton from the previous point never converges here, so each point goes
* straight to gmin stepping, which gives the same output within 0.1 nV.
.options noopiter

.control
set num_threads=1
save v(vout) v(vin) v(xreg.gate) v(xreg.ea) v(xreg.n2) v(xreg.xamp.tail)
+ e13#branch
* 5 mA steps: every point needs gmin stepping, and the output falls
* monotonically with load, so the band's ends bound it.
let points = 0
dc Iload 0 50m 5m
wrdata dc.txt v(vout)
let points = length(v(vout))
if points < 11
  echo "error: load sweep did not finish"
  quit 1
end

* output over the load band
let vout_min = vecmin(v(vout))
let vout_max = vecmax(v(vout))
let load_reg = (v(vout)[0] - v(vout)[10]) * 1e3
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"
echo "load_reg_mv = $&load_reg"

* low end, 50 mA
let i13 = -1e6 * i(E13)
let gate = v(xreg.gate)[10]
let ea = v(xreg.ea)[10]
let n2 = v(xreg.n2)[10]
let i13_full = i13[10]
let tail_vsd = v(vin)[10] - v(xreg.xamp.tail)[10]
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
.endc
.end
