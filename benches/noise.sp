* ----------------------------------------------------------------------------
* noise.sp  output noise 10 Hz to 100 kHz at the set load
* ----------------------------------------------------------------------------

.include $ROOT/build/citron_ldo.spice

* supply, reference and bias, the reference as the noise input
.include $ROOT/benches/supply.spice
.param reference_ac = 1

* regulator, sensed at the load
Xreg vin vout vout vref ibias en vss citron_ldo

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Iload vout 0    {iload}

* KLU gives wrong .noise results here, so the sparse solver is kept
.options sparse
.control
set num_threads=1
noise v(vout) Vrefs dec 20 10 100k
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
let vnoise = onoise_total * 1e6
echo "vnoise_uvrms = $&vnoise"
.endc
.end
