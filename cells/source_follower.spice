* ----------------------------------------------------------------------------
* source_follower.spice  plain follower for the LTE comparison
* ----------------------------------------------------------------------------

.subckt source_follower vin vss ea out ib

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* twin of the LTE buffer's M13
XM1   vss  ea   out  out  sky130_fd_pr__pfet_01v8_lvt w=250 l=0.35 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.08

* ----------------------------------------------------------------------------
* Load mirror, 2 uA to 23 uA
* ----------------------------------------------------------------------------
* 23 fingers of 1.93 um against 2 of 2 um match the LTE buffer near 23.6 uA at the zout
* testbench, the LTE buffer's M11, M12 and M14 branches together.
XM2   ib   ib   vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=0.5  nf=2  ad=0.58 as=1.16  pd=4.58  ps=9.16
XM3   out  ib   vin  vin  sky130_fd_pr__pfet_01v8     w=44.5 l=0.5 nf=23 ad=6.733 as=6.733 pd=53.4  ps=53.4

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1   out  vss  20f

.ends source_follower
