bias_mirrors testbench: output currents at compliance, line sweep
* ----------------------------------------------------------------------------
* bias_mirrors.sp  bias mirror currents at their compliance voltages
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and reference current
* ----------------------------------------------------------------------------
.include $ROOT/benches/supply.spice
VIDD  vin   vdut 0

XDUT vdut 0 ibias vbp ibp ibn ibf bias_mirrors

* ----------------------------------------------------------------------------
* Loads at the compliance voltages
* ----------------------------------------------------------------------------
* ibp and ibf face PMOS diodes near VIN - 0.5 V, ibn an NMOS diode near 0.5 V.
VIBP  vin  ibp  0.5
VIBF  vin  ibf  0.5
VIBN  ibn  0    0.5

* amplifier tail, six units on vbp at a typical Vsd
XTAIL1 tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL2 tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL3 tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL4 tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL5 tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XTAIL6 tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
VTAIL vin tail 0.45

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let ibp_ua   = i(vibp)*1e6
let ibf_ua   = i(vibf)*1e6
let ibn_ua   = i(vibn)*1e6
let itail_ua = -i(vtail)*1e6
let iown_ua  = i(vidd)*1e6 - ibn_ua
let ibias_v  = v(ibias)
let ngate_v  = v(xdut.ngate)
let nx1_v    = v(xdut.nx1)
let px1_vsd  = v(vin) - v(xdut.px1)
let vbp_vsg  = v(vin) - v(vbp)
print ibias_v ngate_v nx1_v px1_vsd vbp_vsg
print ibp_ua ibf_ua ibn_ua itail_ua iown_ua

* ----------------------------------------------------------------------------
* Line sweep
* ----------------------------------------------------------------------------
dc Vsupply 1.62 1.98 0.01
let ibp_span  = (vecmax(i(vibp)) - vecmin(i(vibp)))/mean(i(vibp))*100
let ibf_span  = (vecmax(i(vibf)) - vecmin(i(vibf)))/mean(i(vibf))*100
let ibn_span  = (vecmax(i(vibn)) - vecmin(i(vibn)))/mean(i(vibn))*100
let tail_span = (vecmax(i(vtail)) - vecmin(i(vtail)))/abs(mean(i(vtail)))*100
echo "ibp_line_pct = $&ibp_span"
echo "ibf_line_pct = $&ibf_span"
echo "ibn_line_pct = $&ibn_span"
echo "itail_line_pct = $&tail_span"
.endc
.end
