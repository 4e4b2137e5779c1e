* ----------------------------------------------------------------------------
* soft_start.spice  RC soft start on the reference
* ----------------------------------------------------------------------------

.subckt soft_start vin vss ref out off

* ----------------------------------------------------------------------------
* Reference filter
* ----------------------------------------------------------------------------
* 1.5 MOhm with 10 pF gives tau near 15 us. kT/C of 10 pF is 20 uVrms,
* about 41 uVrms at the output.
XR1   ref  out  vss       sky130_fd_pr__res_high_po   w=0.35 l=1505
XC1   out  vss            sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
XC2   out  vss            sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
XC3   out  vss            sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
XC4   out  vss            sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6
XC5   out  vss            sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6

* ----------------------------------------------------------------------------
* Discharge switch
* ----------------------------------------------------------------------------
* MD holds the filter at vss while VIN is low. Its gate is taken from the
* reference, because with VIN at 0 nothing else is present to drive it.
* W 20 holds the filter under 10 mV at ss_cold with 0.6 V of gate, and
* leaks under 0.1 nA at ff_hot (0.1 mV across XR1).
XMD   out  hold vss  vss  sky130_fd_pr__nfet_01v8     w=20   l=0.5   nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

* inverter supplied from the reference, input VIN
XMP   hold vin  ref  ref  sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMR   hold vin  vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* MDE empties the filter within a few hundred ns while the regulator is
* disabled. MD alone, on 0.6 V of gate, leaves 0.38 V after 2 us at ss_cold.
XMDE  out  off  vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1   out  vss  20f
CW2   hold vss  5f

.ends soft_start
