zout: LTE buffer against a plain source follower on the pass gate
* ----------------------------------------------------------------------------
* zout.sp  LTE and follower output impedance at 1 MHz
* ----------------------------------------------------------------------------

* supply and bias
* Each half has its own supply resistor, so that one pass current does not
* move the other half's VIN while its ea is swept.
Vsupply  supply 0      {vdd}
Rsupply  supply vin    0.1
Ibias    vin    ibias  2u
Xbias    vin 0 ibias vbp ibp ibn ibf bias_mirrors

* LTE buffer on its own pass device
* Rea and Cea stand for the error amplifier's output resistance and the
* wiring at its output. M13's own gate load comes from the cells.
Rsupply_lte  supply   vin_a    0.1
Vmeter_lte   vin_a    vin_lte  0
Vmeter_ibn   ibn      ibn_lte  0
Xlte         vin_lte 0 ea_lte gate_lte ibp ibn_lte lte_buffer
Xpass_lte    vin_a gate_lte vout_lte pass_device
Vout_lte     vout_lte 0 1.2
Vea_lte      drive_lte 0 0.6
Rea_lte      drive_lte ea_lte 500k
Cea_lte      ea_lte 0 100f
Iac_lte      0 gate_lte DC 0 AC 0

* plain follower on its own pass device
Rsupply_sf   supply   vin_b    0.1
Vmeter_sf    vin_b    vin_sf   0
Xsf          vin_sf 0 ea_sf gate_sf ibf source_follower
Xpass_sf     vin_b gate_sf vout_sf pass_device
Vout_sf      vout_sf 0 1.2
Vea_sf       drive_sf 0 0.6
Rea_sf       drive_sf ea_sf 500k
Cea_sf       ea_sf 0 100f
Iac_sf       0 gate_sf DC 0 AC 0

.control
set num_threads=1
save vout_lte vout_sf gate_lte gate_sf ea_lte ea_sf vout_lte#branch vout_sf#branch vmeter_lte#branch vmeter_ibn#branch vmeter_sf#branch

* ----------------------------------------------------------------------------
* Pass current 1 mA
* ----------------------------------------------------------------------------
dc Vea_lte 0 1.6 0.002
meas dc ea_lte_1ma when i(Vout_lte)=1m
set ea_lte_1 = $&ea_lte_1ma
alter Vea_lte dc = $ea_lte_1
dc Vea_sf 0 1.6 0.002
meas dc ea_sf_1ma when i(Vout_sf)=1m
set ea_sf_1 = $&ea_sf_1ma
alter Vea_sf dc = $ea_sf_1
op
let i_lte = 1e6 * (i(Vmeter_lte) + i(Vmeter_ibn))
set i_lte_1 = $&i_lte
let i_sf = 1e6 * i(Vmeter_sf)
set i_sf_1 = $&i_sf
let pass_lte = i(Vout_lte)
set pass_lte_1 = $&pass_lte
let pass_sf = i(Vout_sf)
set pass_sf_1 = $&pass_sf
alter Iac_lte acmag = 1
alter Iac_sf acmag = 0
ac dec 20 100k 100meg
meas ac z_lte find vm(gate_lte) at=1meg
set z_lte_1 = $&z_lte
let phase = vp(gate_lte)
meas ac pole_lte when phase=-0.785398
set pole_lte_1 = $&pole_lte
alter Iac_lte acmag = 0
alter Iac_sf acmag = 1
ac dec 20 100k 10meg
meas ac z_sf find vm(gate_sf) at=1meg
set z_sf_1 = $&z_sf

* ----------------------------------------------------------------------------
* Pass current 50 mA
* ----------------------------------------------------------------------------
dc Vea_lte 0 1.6 0.002
meas dc ea_lte_50ma when i(Vout_lte)=50m
set ea_lte_50 = $&ea_lte_50ma
alter Vea_lte dc = $ea_lte_50
dc Vea_sf 0 1.6 0.002
meas dc ea_sf_50ma when i(Vout_sf)=50m
set ea_sf_50 = $&ea_sf_50ma
alter Vea_sf dc = $ea_sf_50
op
let i_lte = 1e6 * (i(Vmeter_lte) + i(Vmeter_ibn))
set i_lte_50 = $&i_lte
let i_sf = 1e6 * i(Vmeter_sf)
set i_sf_50 = $&i_sf
let pass_lte = i(Vout_lte)
set pass_lte_50 = $&pass_lte
let pass_sf = i(Vout_sf)
set pass_sf_50 = $&pass_sf
alter Iac_lte acmag = 1
alter Iac_sf acmag = 0
ac dec 20 100k 100meg
meas ac z_lte find vm(gate_lte) at=1meg
set z_lte_50 = $&z_lte
let phase = vp(gate_lte)
meas ac pole_lte when phase=-0.785398
set pole_lte_50 = $&pole_lte
alter Iac_lte acmag = 0
alter Iac_sf acmag = 1
ac dec 20 100k 10meg
meas ac z_sf find vm(gate_sf) at=1meg
set z_sf_50 = $&z_sf

* ----------------------------------------------------------------------------
* Figures, the worse of the two currents
* ----------------------------------------------------------------------------
* The run fails unless both pass devices sit within 2% of their set current,
* because an ea found on the wrong sweep would still print a figure.
let off_1 = abs($pass_lte_1 / 1m - 1) + abs($pass_sf_1 / 1m - 1)
let off_50 = abs($pass_lte_50 / 50m - 1) + abs($pass_sf_50 / 50m - 1)
let zr_1 = $z_lte_1 / $z_sf_1
let zr_50 = $z_lte_50 / $z_sf_50
if off_1 > 0.02 or off_50 > 0.02
  echo "pass current missed its set value: $&off_1 $&off_50"
  quit 1
end

echo "zout_ratio_1ma = $&zr_1"
echo "zout_ratio_50ma = $&zr_50"
echo "gate_pole_1ma_hz = $pole_lte_1"
echo "gate_pole_50ma_hz = $pole_lte_50"
if zr_1 > zr_50
  let zout_lte_ohm = $z_lte_1
  let zout_sf_ohm = $z_sf_1
  let zout_ratio = zr_1
  let i_lte_ua = $i_lte_1
  let i_sf_ua = $i_sf_1
else
  let zout_lte_ohm = $z_lte_50
  let zout_sf_ohm = $z_sf_50
  let zout_ratio = zr_50
  let i_lte_ua = $i_lte_50
  let i_sf_ua = $i_sf_50
end
echo "zout_lte_ohm = $&zout_lte_ohm"
echo "zout_sf_ohm = $&zout_sf_ohm"
echo "zout_ratio = $&zout_ratio"
echo "i_lte_ua = $&i_lte_ua"
echo "i_sf_ua = $&i_sf_ua"
.endc
.end
