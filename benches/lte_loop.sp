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
Rfb      fbsrc  inp    40k
Xamp     vin 0 inp vref ea vbp error_amp

.control
set num_threads=1
save set supply gate ea vout vout#branch n2 n2c vtian#branch

* feedback input for the set pass current
* Every operating point here needs gmin stepping, so Vfb is found by false
* position (Illinois) between the ends of its range, in some twenty points
* at most where a sweep took over a thousand. The gap is a log ratio, because
* the pass current spans six decades over the range. The search keeps its
* vectors in a plot of its own, since each op makes a new current plot, and a
* vector must exist before another plot can set it.
setplot new
set search = $curplot
let fb_low = 0.45
let fb_high = 0.75
let gap_low = 0
let gap_high = 0
let gap = 0
alter Vfb dc = fb_low
op
let {$search}.gap_low = ln(max(i(Vout), 1e-15) / v(set))
setplot $search
alter Vfb dc = fb_high
op
let {$search}.gap_high = ln(max(i(Vout), 1e-15) / v(set))
setplot $search

* Where the pass device leaks more than the set current even with the
* amplifier at its ceiling (ff_hot, no load), the loop is probed there,
* which is where the regulator leaves it.
let fb_set = fb_high
let at_ceiling = 0
let side = 0
let steps = 0
let done = 0
if gap_high >= 0
  let at_ceiling = 1
  let done = 1
  echo "note: pass leakage exceeds the set current, amplifier at its ceiling"
end
if gap_low <= 0
  echo "error: the pass current stays under its set value over the whole range"
  quit 1
end
* false position, halving the far end's gap when one end moves twice
while done = 0
  let fb_set = fb_low + (fb_high - fb_low) * gap_low / (gap_low - gap_high)
  alter Vfb dc = fb_set
  op
  let {$search}.gap = ln(max(i(Vout), 1e-15) / v(set))
  setplot $search
  let steps = steps + 1
  if abs(gap) < 1e-5 | fb_high - fb_low < 1e-9
    let done = 1
  else
    if gap > 0
      let fb_low = fb_set
      let gap_low = gap
      if side = 1
        let gap_high = gap_high / 2
      end
      let side = 1
    else
      let fb_high = fb_set
      let gap_high = gap
      if side = -1
        let gap_low = gap_low / 2
      end
      let side = -1
    end
  end
  if steps >= 100 & done = 0
    echo "error: the search for the set current did not converge"
    quit 1
  end
end
echo "fb_set = $&fb_set"
echo "fb_steps = $&steps"
alter Vfb dc = fb_set
op
let at_ceiling = {$search}.at_ceiling
let pass = i(Vout)
let target = v(set)
if at_ceiling = 0 & abs(pass / target - 1) > 0.05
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
