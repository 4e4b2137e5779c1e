lte_loop: local loop of the LTE buffer on the pass gate
* ----------------------------------------------------------------------------
* lte_loop.sp  LTE local loop gain by Tian injection
* ----------------------------------------------------------------------------

* pass current, with the divider's 13 uA standing in for no load
Vset     set    0      {max(iload, 13u)}
Rset     set    0      1meg

* supply, reference and bias
.include $ROOT/benches/supply.spice
Xbias    vin 0 ibias vbp ibp ibn ibf bias_mirrors

* buffer on the pass gate, its local loop broken between N2 and the
* coupling plates; both probe sources are zero until the AC runs
Vtian    n2c    n2     DC 0 AC 0
Itian    0      n2c    DC 0 AC 0
Xlte     vin 0 ea gate ibp ibn n2 n2c lte_buffer
Xpass    vin gate vout pass_device

* VOUT is held by a source behind the capacitor's 1 nH, which is how the
* 1 uF looks over the band where the local loop crosses.
Vout     hold   0      1.2
Lesl     hold   vout   1n

* error amplifier, its feedback input set for the pass current
Vfb      fbsrc  0      0.6
Rfb      fbsrc  inp    75k
Xamp     vin 0 inp vref ea vbp error_amp

.control
set num_threads=1
save set supply gate ea vout vout#branch n2 n2c vtian#branch

* feedback input for the set pass current, coarse then fine
dc Vfb 0.45 0.75 0.001
let gap = i(Vout) - v(set)
let fb_set = 1e9
meas dc fb_set when gap=0

* Where the pass device leaks more than the set current even with the
* amplifier at its ceiling (ff_hot, no load), the loop is probed there,
* which is where the regulator leaves it.
set at_ceiling = 0
if fb_set >= 1e9
  set at_ceiling = 1
  let fb_set = 0.75
  echo "note: pass leakage exceeds the set current, amplifier at its ceiling"
else
  let fb_low = fb_set - 0.001
  let fb_high = fb_set + 0.001
  set fb_low = $&fb_low
  set fb_high = $&fb_high
  dc Vfb $fb_low $fb_high 2e-6
  let gap = i(Vout) - v(set)
  let fb_set = 1e9
  meas dc fb_set when gap=0
  if fb_set >= 1e9
    echo "error: fine search for the set current found nothing"
    quit 1
  end
end
set fb_set = $&fb_set
alter Vfb dc = $fb_set
op
let pass = i(Vout)
let target = v(set)
if $at_ceiling = 0 & abs(pass / target - 1) > 0.05
  echo "error: pass current missed its set value: $&pass"
  quit 1
end
let pass_ua = pass * 1e6
echo "pass_ua = $&pass_ua"
echo "gate_v = $&v(gate)"
echo "n2_v = $&v(n2)"
echo "ea_v = $&v(ea)"

* Tian injection at N2
alter Vtian acmag=1
alter Itian acmag=0
ac dec 100 100 1g
wrdata lte_loop_v.txt v(n2c) i(Vtian)
alter Vtian acmag=0
alter Itian acmag=1
ac dec 100 100 1g
wrdata lte_loop_i.txt v(n2c) i(Vtian)
.endc
.end
