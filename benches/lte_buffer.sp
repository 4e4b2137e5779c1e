lte_buffer: LTE buffer alone on the pass gate's capacitance
* ----------------------------------------------------------------------------
* lte_buffer.sp  LTE buffer level shift and output impedance
* ----------------------------------------------------------------------------

* supply and bias currents as bias_mirrors delivers them
Vsupply  vin    0      {vdd}
Vmeter   vin    vdut   0
Iibp     ibp    0      2u
Iibn     vin    ibn    1u

* ea at its level at 50 mA, typical (0.70 V in the lte_loop testbench)
Vea      ea     0      0.7

* buffer with its local loop closed, n2 on n2c
Xdut     vdut 0 ea out ibp ibn n2 n2 lte_buffer
Cgate    out    0      40p
Iac      0      out    DC 0 AC 0

* twin with the coupling plates held at N2's level, so that only M13 and
* its mirrors set the output impedance
Iibp_open  ibp_open  0         2u
Iibn_open  vin       ibn_open  1u
Vplates    n2c_open  0         0.35
Xopen      vin 0 ea out_open ibp_open ibn_open n2_open n2c_open lte_buffer
Cgate_open out_open  0         40p
Iac_open   0         out_open  DC 0 AC 0

.control
set num_threads=1
save out ea n2 out_open vmeter#branch

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let shift = v(out) - v(ea)
let n2_level = v(n2)
let supply = i(vmeter) * 1e6
echo "out_v = $&v(out)"
echo "shift_v = $&shift"
echo "n2_v = $&n2_level"
echo "supply_ua = $&supply"

* ----------------------------------------------------------------------------
* Output impedance at 1 MHz, 1 A into each output
* ----------------------------------------------------------------------------
alter Iac acmag = 1
alter Iac_open acmag = 1
ac dec 20 100k 10meg
let z_closed = -1
let z_open = -1
meas ac z_closed find vm(out) at=1meg
meas ac z_open find vm(out_open) at=1meg
if z_closed <= 0 | z_open <= 0
  echo "error: an impedance measure failed"
  quit 1
end
let ratio = z_closed / z_open
echo "zout_1mhz_ohm = $&z_closed"
echo "zout_open_ohm = $&z_open"
echo "zout_ratio_open = $&ratio"
.endc
.end
