* ----------------------------------------------------------------------------
* dc.sp  output over load 0 to 50 mA, gate window at full load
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

.control
set num_threads=1
save v(vout) v(vin) v(xreg.gate) v(xreg.ea) v(xreg.xamp.tail)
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

* gate window at 50 mA
let gate = v(xreg.gate)[50]
let ea = v(xreg.ea)[50]
let tail_vsd = v(vin)[50] - v(xreg.xamp.tail)[50]
echo "gate_v = $&gate"
echo "ea_v = $&ea"
echo "tail_vsd_v = $&tail_vsd"
.endc
.end
