* ----------------------------------------------------------------------------
* source_follower.spice  plain follower for the LTE comparison
* ----------------------------------------------------------------------------

.subckt source_follower vin vss ea out ib

* follower, twin of the LTE buffer's M13
XM1 vss ea out out sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78

* load mirror
* The output is 23 fingers against 2, so the follower carries 23 uA, the
* LTE buffer's M11, M12 and M14 branches together.
XM2 ib  ib vin vin sky130_fd_pr__pfet_01v8 w=4  l=0.5 nf=2  ad=0.58 as=1.16 pd=4.58  ps=9.16
XM3 out ib vin vin sky130_fd_pr__pfet_01v8 w=46 l=0.5 nf=23 ad=6.96 as=6.96 pd=54.96 ps=54.96

.ends source_follower
