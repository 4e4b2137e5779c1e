* ----------------------------------------------------------------------------
* bias_source.spice  bias current from a PMOS mirror on VIN
* ----------------------------------------------------------------------------
* The integrator's bias generator, modelled as a PMOS mirror output so that
* the pin has the compliance of a real source. With the ibias pin open the
* output device runs out of drain voltage and its current stops.
Ibref    bias_gate 0      2u
XPref    bias_gate bias_gate vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPout    ibias_src bias_gate vin vin sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
