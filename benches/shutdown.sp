shutdown testbench: current and output with en low
* ----------------------------------------------------------------------------
* shutdown.sp  supply current and output with en low
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias source
Vsupply  supply  0      {vdd}
Rsupply  supply  vin    0.1
Vrefs    vrefs   0      0.6
Rref     vrefs   vref   1k
.include $ROOT/benches/bias_source.spice
Vret     vss     0      0

* en held low through its source resistance
Ren      vss     en     1k

* ----------------------------------------------------------------------------
* Output held at 0 V, supply and bias pins probed
* ----------------------------------------------------------------------------
Vpin     vin     vin_reg   0
Vbpin    ibias_src ibias   0
Xreg     vin_reg vout vout vref ibias en vss citron_ldo
Vhold    vout    0      0

* ----------------------------------------------------------------------------
* Output left open, no load
* ----------------------------------------------------------------------------
Xopen    vin vout2 vout2 vref ibias2 en vss citron_ldo
Ibias2   vin     ibias2 0

.options method=gear
.control
set num_threads=1
save vin ibias vout2 vpin#branch vbpin#branch
tran 10n 20u
let points = 0
let points = length(time)
if points < 10
  echo "error: transient did not run"
  quit 1
end

let vsentinel = 1e9
let i_supply = vsentinel
let i_bias = vsentinel
let v_pin = vsentinel
let v_rest = vsentinel
meas tran i_supply avg i(Vpin) from=10u to=20u
meas tran i_bias avg i(Vbpin) from=10u to=20u
meas tran v_pin find v(ibias) at=20u
meas tran v_rest find v(vout2) at=20u
if i_supply >= vsentinel | i_bias >= vsentinel | v_pin >= vsentinel | v_rest >= vsentinel
  echo "error: a measure found nothing"
  quit 1
end

* current drawn from VIN by the regulator and through its bias pin
let shutdown = (i_supply + i_bias) * 1e6
let bias_pin = i_bias * 1e9
let rest = v_rest * 1e3
echo "shutdown_ua = $&shutdown"
echo "bias_pin_na = $&bias_pin"
echo "ibias_pin_v = $&v_pin"
echo "vout_rest_mv = $&rest"
.endc
.end
