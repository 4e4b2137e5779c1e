zout: LTE buffer against a plain source follower on the pass gate
* ----------------------------------------------------------------------------
* zout.sp  LTE and follower output impedance at 1 MHz
* ----------------------------------------------------------------------------

* supply, reference and bias
* Each half has its own supply resistor, so that one pass current does not
* move the other half's VIN while its ea is swept. Both error amplifiers
* share the reference.
.include $ROOT/benches/supply.spice
Xbias    vin 0 ibias vbp ibp ibn ibf bias_mirrors

* LTE buffer on its own pass device, driven by its own error amplifier
Rsupply_lte  supply   vin_a    0.1
Vmeter_lte   vin_a    vin_lte  0
Vmeter_ibn   ibn      ibn_lte  0
Xlte         vin_lte 0 ea_lte gate_lte ibp ibn_lte n2_lte n2_lte lte_buffer
Xpass_lte    vin_a gate_lte vout_lte pass_device
Vout_lte     vout_lte 0 1.2
Vfb_lte      fb_lte   0        0.6
Rfb_lte      fb_lte   inp_lte  40k
Xamp_lte     vin_a 0 inp_lte vref ea_lte vbp error_amp
Iac_lte      0 gate_lte DC 0 AC 0

* plain follower on its own pass device and error amplifier
Rsupply_sf   supply   vin_b    0.1
Vmeter_sf    vin_b    vin_sf   0
Xsf          vin_sf 0 ea_sf gate_sf ibf source_follower
Xpass_sf     vin_b gate_sf vout_sf pass_device
Vout_sf      vout_sf 0 1.2
* The follower's input sits Voffset above the LTE half's, so one sweep of
* Vfb_lte finds the set current of both halves.
Voffset      fb_sf    fb_lte   0
Rfb_sf       fb_sf    inp_sf   40k
Xamp_sf      vin_b 0 inp_sf vref ea_sf vbp error_amp
Iac_sf       0 gate_sf DC 0 AC 0

.control
set num_threads=1
save vout_lte vout_sf gate_lte gate_sf ea_lte ea_sf vout_lte#branch vout_sf#branch vmeter_lte#branch vmeter_ibn#branch vmeter_sf#branch

* ----------------------------------------------------------------------------
* Pass currents 1 mA and 50 mA
* ----------------------------------------------------------------------------
foreach load 1m 50m

* coarse sweep with both inputs together, then a fine one with the offset
  alter Voffset dc = 0
  dc Vfb_lte 0.45 0.75 2m
  let x_lte = 1e9
  let x_sf = 1e9
  meas dc x_lte when i(Vout_lte)=$load
  meas dc x_sf when i(Vout_sf)=$load
  if x_lte >= 1e9 or x_sf >= 1e9
    echo "error: no feedback input gives $load in one half"
    quit 1
  end
  let offset = x_sf - x_lte
  let fb_low = x_lte - 2m
  let fb_high = x_lte + 2m
  set offset = $&offset
  set fb_low = $&fb_low
  set fb_high = $&fb_high
  alter Voffset dc = $offset
  dc Vfb_lte $fb_low $fb_high 20u
  let x_lte = 1e9
  let x_sf = 1e9
  meas dc x_lte when i(Vout_lte)=$load
  meas dc x_sf when i(Vout_sf)=$load
  if x_lte >= 1e9 or x_sf >= 1e9
    echo "error: fine sweep lost $load in one half"
    quit 1
  end
  let offset = x_sf - x_lte + $offset
  set fb_lte = $&x_lte
  set offset = $&offset
  alter Vfb_lte dc = $fb_lte
  alter Voffset dc = $offset

* operating point
  op
  let i_lte = 1e6 * (i(Vmeter_lte) + i(Vmeter_ibn))
  set i_lte_$load = $&i_lte
  let i_sf = 1e6 * i(Vmeter_sf)
  set i_sf_$load = $&i_sf
  let pass_lte = i(Vout_lte)
  set pass_lte_$load = $&pass_lte
  let pass_sf = i(Vout_sf)
  set pass_sf_$load = $&pass_sf

* gate impedance of each half
  alter Iac_lte acmag = 1
  alter Iac_sf acmag = 0
  ac dec 20 100k 100meg
  meas ac z_lte find vm(gate_lte) at=1meg
  set z_lte_$load = $&z_lte
  let phase = vp(gate_lte)
  meas ac pole_lte when phase=-0.785398
  set pole_lte_$load = $&pole_lte
  alter Iac_lte acmag = 0
  alter Iac_sf acmag = 1
  ac dec 20 100k 10meg
  meas ac z_sf find vm(gate_sf) at=1meg
  set z_sf_$load = $&z_sf
end

* ----------------------------------------------------------------------------
* Figures, the worse of the two currents
* ----------------------------------------------------------------------------
* The run fails unless both pass devices sit within 2% of their set current,
* because an ea found on the wrong sweep would still print a figure.
let off_1 = abs($pass_lte_1m / 1m - 1) + abs($pass_sf_1m / 1m - 1)
let off_50 = abs($pass_lte_50m / 50m - 1) + abs($pass_sf_50m / 50m - 1)
let zr_1 = $z_lte_1m / $z_sf_1m
let zr_50 = $z_lte_50m / $z_sf_50m
if off_1 > 0.02 or off_50 > 0.02
  echo "pass current missed its set value: $&off_1 $&off_50"
  quit 1
end

echo "zout_ratio_1ma = $&zr_1"
echo "zout_ratio_50ma = $&zr_50"
echo "gate_pole_1ma_hz = $pole_lte_1m"
echo "gate_pole_50ma_hz = $pole_lte_50m"
if zr_1 > zr_50
  let zout_lte_ohm = $z_lte_1m
  let zout_sf_ohm = $z_sf_1m
  let zout_ratio = zr_1
  let i_lte_ua = $i_lte_1m
  let i_sf_ua = $i_sf_1m
else
  let zout_lte_ohm = $z_lte_50m
  let zout_sf_ohm = $z_sf_50m
  let zout_ratio = zr_50
  let i_lte_ua = $i_lte_50m
  let i_sf_ua = $i_sf_50m
end
echo "zout_lte_ohm = $&zout_lte_ohm"
echo "zout_sf_ohm = $&zout_sf_ohm"
echo "zout_ratio = $&zout_ratio"
echo "i_lte_ua = $&i_lte_ua"
echo "i_sf_ua = $&i_sf_ua"
.endc
.end
