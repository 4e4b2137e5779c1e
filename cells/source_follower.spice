* ----------------------------------------------------------------------------
* source_follower.spice  plain follower for the LTE comparison
* ----------------------------------------------------------------------------

.subckt source_follower vin vss ea out ib

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* twin of the LTE buffer's M13, n-well on ea
XM1   vss  ea   out  ea   sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=40 ad=29    as=31.9  pd=211.6 ps=232.76

* ----------------------------------------------------------------------------
* Load mirror, 2 uA to 27 uA
* ----------------------------------------------------------------------------
* 25 fingers of 1.932 um against 2 of 2 um match the LTE buffer's whole current
* at the zout testbench, 25.1 uA in its M11, M12 and M14 branches together.
XM2   ib   ib   vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=0.5  nf=2  ad=0.58 as=1.16  pd=4.58  ps=9.16
XM3   out  ib   vin  vin  sky130_fd_pr__pfet_01v8     w=48.3 l=0.5 nf=25 ad=7.004 as=7.284 pd=57.1 ps=59.35

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1   out  vss  20f
CW2   ea   vss  30f

.ends source_follower
