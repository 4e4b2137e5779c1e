* ----------------------------------------------------------------------------
* lte_buffer.spice  LTE buffer driving the pass gate
* ----------------------------------------------------------------------------

.subckt lte_buffer vin vss ea out ibp ibn

* follower
XM13 n2 ea out out sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=80 ad=58 as=59.45 pd=423.2 ps=433.78
XR3  n2 vss vss sky130_fd_pr__res_high_po w=1.41 l=150

* local loop probe, zero in operation
Vtian n2_coupled n2 DC 0 AC 0
Itian vss n2_coupled DC 0 AC 0

* source mirror
XM11 ibp ibp vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM12 out gp vin vin sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XRc1 ibp gp vss sky130_fd_pr__res_high_po w=0.35 l=3011
XCc1 n2_coupled gp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* shunt mirror
XM14 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM15 out gn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38
XRc2 ibn gn vss sky130_fd_pr__res_high_po w=0.35 l=3011
XCc2 n2_coupled gn sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends lte_buffer
