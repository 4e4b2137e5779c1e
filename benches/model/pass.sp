Model block runs: pass device current
* ----------------------------------------------------------------------------
* pass.sp  pass device current against gate voltage
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* VIN at the corner, VOUT held at 1.2 V
Vin   vin  0 {vdd}
Vgate gate 0 1
Vout  vout 0 1.2
Xpass vin gate vout pass_device

.control
set num_threads=1
save i(Vout) i(Vgate)

* current against gate voltage, VOUT at 1.2 V and 20 mV either side
dc Vgate 0.2 2 2m
wrdata pass_mid i(Vout)
alter Vout dc = 1.18
dc Vgate 0.2 2 2m
wrdata pass_low i(Vout)
alter Vout dc = 1.22
dc Vgate 0.2 2 2m
wrdata pass_high i(Vout)
.endc
.end
