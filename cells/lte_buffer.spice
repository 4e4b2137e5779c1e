* ----------------------------------------------------------------------------
* lte_buffer.spice  LTE buffer driving the pass gate
* ----------------------------------------------------------------------------

.subckt lte_buffer vin vss ea out ibp ibn n2 n2c
* n2 and n2c are one net in citron_ldo. They stay two ports so that the
* lte_loop testbench can break the local loop between them.

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* M13's n-well is tied to ea, so its threshold falls with Vsg. That gives
* about 80 mV more gate window at ss_cold and lets W drop to 200, which
* cuts the Cgs and well capacitance through which ea follows the gate.
XM13  n2   ea   out  ea   sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35  nf=40 ad=29    as=30.45 pd=211.6 ps=222.18
* R3 27.5 kOhm for the zout ratio. Higher, N2 leaves M13 too little
* source-drain voltage at the ss_cold gate window.
XR3   n2   vss  vss       sky130_fd_pr__res_high_po   w=1.41 l=120

* ----------------------------------------------------------------------------
* Source mirror, 2 uA to 22 uA
* ----------------------------------------------------------------------------
XM11  ibp  ibp  vin  vin  sky130_fd_pr__pfet_01v8     w=4.2  l=0.35  nf=2  ad=0.609 as=1.218 pd=4.78  ps=9.56
* short and wide for gm/Id near 16 with a small gate load on N2
XM12  out  gp   vin  vin  sky130_fd_pr__pfet_01v8     w=46.2 l=0.35  nf=22 ad=6.699 as=7.308 pd=52.58 ps=57.36
* 1.5 MOhm with 2 pF puts the coupling corner at 53 kHz
XRc1  ibp  gp   vss       sky130_fd_pr__res_high_po   w=0.35 l=1505
* Four 15.7 um units in place of one 31.6 um plate, because the kit's MIM
* generator stops at 30 um. Their doubled perimeter keeps 2.02 pF at tt.
XCc1a n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc1b n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc1c n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc1d n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7

* ----------------------------------------------------------------------------
* Shunt mirror, 1 uA to 9.6 uA
* ----------------------------------------------------------------------------
* L 0.75 keeps the gate load on N2 near half that of L 1. At L 0.5 the
* shunt current rose enough with its drain voltage to match M12 with M13
* off, which held the gate low and the output near VIN at no load.
XM14  ibn  ibn  vss  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.75  nf=1  ad=0.435 as=0.435 pd=3.58  ps=3.58
* Ratio 9.6 leaves M12 ahead of M15 up to 0.1 V under VIN with M13 off,
* and keeps M13 near 9 uA at the ff_hot gate ceiling.
XM15  out  gn   vss  vss  sky130_fd_pr__nfet_01v8     w=14.4 l=0.75  nf=9  ad=1.856 as=2.32  pd=15.12 ps=18.9
XRc2  ibn  gn   vss       sky130_fd_pr__res_high_po   w=0.35 l=1505
XCc2a n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc2b n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc2c n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc2d n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7

.ends lte_buffer
