Model block runs: amplifier rate and buffer slew
* ----------------------------------------------------------------------------
* rate.sp  amplifier output rate and buffer slew on the pass gate
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/citron_ldo.top.spice

.param ea_idle = 1.2

* supply, reference and bias
.include $ROOT/benches/supply.spice

* ----------------------------------------------------------------------------
* Amplifier rate
* ----------------------------------------------------------------------------
* The regulator at no load with its sense line opened, stepped 0.2 V low so
* that the pair is fully steered.
Xreg  vin vout sense vref ibias en vss citron_ldo
Lopen vout  sense 1g
Copen sense drive 1
Vdrive drive 0    PWL(0 0 1u 0 1.1u -0.2)
Cout  vout  0     1u

* ----------------------------------------------------------------------------
* Buffer slew
* ----------------------------------------------------------------------------
* The buffer and its bias on the pass gate, VOUT held, ea stepped 0.6 V down
* from its no-load level in 10 ns.
Xbias vin vss ibias2 vbp2 ibp2 ibn2 vss bias_mirrors
Ibias2 vin ibias2 2u
Xbuf  vin vss eadrive gate2 ibp2 ibn2 n22 n22 lte_buffer
Xpass vin gate2 vhold pass_device
Vhold vhold 0 1.2
Vea   eadrive 0 PWL(0 {ea_idle} 1u {ea_idle} 1.01u {ea_idle - 0.6})

.control
set num_threads=1
save v(xreg.ea) v(gate2)
tran 1n 3u 0 2n
wrdata rate v(xreg.ea) v(gate2)
.endc
.end
