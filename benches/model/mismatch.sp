Model block runs: amplifier offset and divider ratio of one sample
* ----------------------------------------------------------------------------
* mismatch.sp  amplifier offset and divider ratio, one sample
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* supply and bias
Vsupply vin  0     {vdd}
Ibias vin   ibias 2u
Xbias vin 0 ibias vbp ibp ibn 0 bias_mirrors

* amplifier at balance, on the buffer and pass gate
Vinp  inp   0     0.6
Vinn  inn   0     0.6
Xamp  vin 0 inp inn ea vbp error_amp
Xbuf  vin 0 ea gate ibp ibn n2 n2 lte_buffer
Xpass vin gate vhold pass_device
Vhold vhold 0     1.2

* divider at the nominal output
Vtop  top   0     1.2
Xdiv  top fb 0 divider

.control
set num_threads=1
op
let ratio = v(fb)/1.2
set ea_balance = "$&v(ea)"
set ratio = "$&ratio"

* gain for 1 mV at the input
alter Vinp dc = 0.601
op
let gain = (v(ea) - $ea_balance)/1e-3
echo "sample $ea_balance $&gain $ratio"
.endc
.end
