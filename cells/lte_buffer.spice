* ----------------------------------------------------------------------------
* lte_buffer.spice  LTE buffer driving the pass gate
* ----------------------------------------------------------------------------

.subckt lte_buffer vin vss ea out ibp ibn n2 n2c

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* M13 W/L near 700 keeps Vsg at 0.45 V for the 50 mA gate at ss_cold. A
* wider M13 loads ea with more Cgs and Cgd, so ea follows the gate above
* 1 MHz and the local loop loses phase.
XM13  n2   ea   out  out  sky130_fd_pr__pfet_01v8_lvt w=250 l=0.35  nf=50 ad=36.25 as=37.7  pd=264.5 ps=275.08
* R3 22 kOhm for a faster N2, held near 0.12 to 0.19 V at typical
XR3   n2   vss  vss       sky130_fd_pr__res_high_po   w=1.41 l=96

* ----------------------------------------------------------------------------
* Source mirror, 2 uA to 22 uA
* ----------------------------------------------------------------------------
XM11  ibp  ibp  vin  vin  sky130_fd_pr__pfet_01v8     w=4.2  l=0.35  nf=2  ad=0.609 as=1.218 pd=4.78  ps=9.56
* short and wide for gm/Id near 16 with a small gate load on N2
XM12  out  gp   vin  vin  sky130_fd_pr__pfet_01v8     w=46.2 l=0.35  nf=22 ad=6.699 as=7.308 pd=52.58 ps=57.36
* 1.5 MOhm with 2 pF puts the coupling corner at 53 kHz
XRc1  ibp  gp   vss       sky130_fd_pr__res_high_po   w=0.35 l=1505
XCc1  n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6

* ----------------------------------------------------------------------------
* Shunt mirror, 1 uA to 13 uA
* ----------------------------------------------------------------------------
* L 0.75 keeps the gate load on N2 near half that of L 1. At L 0.5 the
* shunt current rose enough with its drain voltage to match M12 with M13
* off, which held the gate low and the output near VIN at no load.
XM14  ibn  ibn  vss  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.75  nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58
* ratio 12.8 takes about 1 uA from M13, which holds its Vsg at the narrower width
XM15  out  gn   vss  vss  sky130_fd_pr__nfet_01v8     w=19.2 l=0.75  nf=12 ad=2.784 as=3.248 pd=22.68 ps=26.46
XRc2  ibn  gn   vss       sky130_fd_pr__res_high_po   w=0.35 l=1505
XCc2  n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=31.6 l=31.6

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* n2 and n2c are one net in citron_ldo. They stay two ports so that the
* lte_loop testbench can break the local loop between them.
* gp and gn carry the MIM bottom plates (about 1000 um2 of metal 3 each).
CW1   n2   vss  5f
CW2   gp   vss  40f
CW3   gn   vss  40f
CW4   out  vss  20f

.ends lte_buffer
