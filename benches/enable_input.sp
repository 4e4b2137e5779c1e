enable input testbench: thresholds of the en Schmitt input
* ----------------------------------------------------------------------------
* enable_input.sp  rising and falling thresholds of en
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

Vsupply  vin     0      {vdd}
Vret     vss     0      0

* en ramped up and down over 100 us each, through 1 kOhm
Ven      en_src  0      PWL(0 0 100u {vdd} 200u 0)
Ren      en_src  en     1k

* enable block on its loads: bias input, vbp, ea, gate and output
Xen      vin vss en off ibias ibin vbp ea gate vout enable
Ibias    vin     ibias  2u
Rbin     ibin    vss    500k
Rvbp     vbp     vss    1meg
Rea      ea      vss    1meg
Cgate    gate    vss    40p
Rgate    gate    vss    100k
Rout     vout    vin    10k

.control
set num_threads=1
save v(en) v(off) v(vin)
tran 20n 200u
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end

let vsentinel = 1e9
let half = v(vin)[0] / 2
let rising = vsentinel
let falling = vsentinel
meas tran rising find v(en) when v(off)=$&half fall=1
meas tran falling find v(en) when v(off)=$&half rise=1
if rising >= vsentinel | falling >= vsentinel
  echo "error: off did not switch both ways"
  quit 1
end

let supply = v(vin)[0]
let rising_ratio = rising / supply
let falling_ratio = falling / supply
let hysteresis = (rising - falling) * 1e3
echo "en_rising_v = $&rising"
echo "en_falling_v = $&falling"
echo "en_rising_ratio = $&rising_ratio"
echo "en_falling_ratio = $&falling_ratio"
echo "en_hysteresis_mv = $&hysteresis"
.endc
.end
