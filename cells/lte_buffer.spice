* ----------------------------------------------------------------------------
* lte_buffer.spice  LTE buffer driving the pass gate
* ----------------------------------------------------------------------------

.subckt lte_buffer vin vss ea out ibp ibn

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* M13 W/L near 1100 keeps Vsg at 0.45 V for the 50 mA gate at ss_cold
XM13  n2   ea   out  out  sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35  nf=80 ad=58    as=59.45 pd=423.2 ps=433.78
* R3 32 kOhm holds N2 near 0.26 to 0.30 V at typical
XR3   n2   vss  vss       sky130_fd_pr__res_high_po   w=1.41 l=137.5

* ----------------------------------------------------------------------------
* Local loop probe
* ----------------------------------------------------------------------------
* Both sources are zero in operation. The loop benches set their AC
* magnitudes to break the loop between N2 and the coupling plates.
Vtian n2_coupled n2 DC 0 AC 0
Itian vss n2_coupled DC 0 AC 0

* ----------------------------------------------------------------------------
* Source mirror, 2 uA to 22 uA
* ----------------------------------------------------------------------------
XM11  ibp  ibp  vin  vin  sky130_fd_pr__pfet_01v8     w=6    l=0.5   nf=2  ad=0.87  as=1.74  pd=6.58  ps=13.16
* wide for gm/Id near 16 at 21 uA, gate kept near 0.15 pF for N2
XM12  out  gp   vin  vin  sky130_fd_pr__pfet_01v8     w=66   l=0.5   nf=22 ad=9.57  as=10.44 pd=72.38 ps=78.96
* 1.5 MOhm with 2 pF puts the coupling corner at 53 kHz
XRc1  ibp  gp   vss       sky130_fd_pr__res_high_po   w=0.35 l=1505
XCc1  n2_coupled gp       sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6

* ----------------------------------------------------------------------------
* Shunt mirror, 1 uA to 12 uA
* ----------------------------------------------------------------------------
* L 1 on both, so that the shunt current moves little with the gate voltage
XM14  ibn  ibn  vss  vss  sky130_fd_pr__nfet_01v8     w=3    l=1     nf=2  ad=0.435 as=0.87  pd=3.58  ps=7.16
XM15  out  gn   vss  vss  sky130_fd_pr__nfet_01v8     w=36   l=1     nf=24 ad=5.22  as=5.655 pd=42.96 ps=46.54
XRc2  ibn  gn   vss       sky130_fd_pr__res_high_po   w=0.35 l=1505
XCc2  n2_coupled gn       sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* gp and gn carry the MIM bottom plates (about 1000 um2 of metal 3 each).
CW1   n2   vss  5f
CW2   gp   vss  40f
CW3   gn   vss  40f
CW4   out  vss  20f

.ends lte_buffer
