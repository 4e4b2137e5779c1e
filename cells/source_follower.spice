* ----------------------------------------------------------------------------
* source_follower.spice  plain follower for the LTE comparison
* ----------------------------------------------------------------------------

.subckt source_follower vin vss ea out ib

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* twin of the LTE buffer's M13
XM1   vss  ea   out  out  sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=80 ad=58   as=59.45 pd=423.2 ps=433.78

* ----------------------------------------------------------------------------
* Load mirror, 2 uA to 25 uA
* ----------------------------------------------------------------------------
* 25 fingers against 2 give about 24 uA at the gate voltages of the zout
* testbench, the LTE buffer's M11, M12 and M14 branches together.
XM2   ib   ib   vin  vin  sky130_fd_pr__pfet_01v8     w=4   l=0.5  nf=2  ad=0.58 as=1.16  pd=4.58  ps=9.16
XM3   out  ib   vin  vin  sky130_fd_pr__pfet_01v8     w=50  l=0.5  nf=25 ad=7.54 as=7.54  pd=59.54 ps=59.54

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1   out  vss  20f

.ends source_follower
