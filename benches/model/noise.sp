Model block runs: noise at the pass gate with the loop open
* ----------------------------------------------------------------------------
* noise.sp  open-loop noise of amplifier and buffer at 50 mA
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/citron_ldo.top.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator with its sense line closed for DC and opened for AC
Xreg  vin vout sense vref ibias en vss citron_ldo
Lopen vout  sense 1g
Copen sense drive 1
Vdrive drive 0    DC 0 AC 1

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Iload vout 0    50m

* KLU gives wrong .noise results here, so the sparse solver is kept
.options sparse
.control
set num_threads=1
noise v(xreg.gate) Vdrive dec 20 10 100k
setplot noise1
wrdata gate_noise onoise_spectrum
.endc
.end
