* ----------------------------------------------------------------------------
* error_amp.spice  current-mirror OTA with lvt input pair
* ----------------------------------------------------------------------------

.subckt error_amp vin vss inp inn out vbp

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* Six units of 1.25 times the bias_mirrors PMOS reference give 15.8 uA at tt.
* The amplifier draws 2.67 times its tail (both mirrors at ratio 5/3), which
* the quiescent-current budget allows up to about this width.
XM5A tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5B tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5C tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5D tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5E tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM5F tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 86 um2 a side for 1.5 mV of threshold sigma. W/L 60 keeps the pair in
* saturation at ff_hot and the input pole with the divider's 40 kOhm near
* 36 MHz. Four W 18 units a side for the common-centroid row.
XM1A n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=18 l=1.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM1B n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=18 l=1.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM1C n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=18 l=1.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM1D n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=18 l=1.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM2A n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=18 l=1.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM2B n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=18 l=1.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM2C n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=18 l=1.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
XM2D n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=18 l=1.2 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* ----------------------------------------------------------------------------
* NMOS mirrors, 3 units to 5
* ----------------------------------------------------------------------------
* W/L 3 units keep the output device in weak inversion down to ea near
* 0.1 V at ss_cold.
XM3A n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM3B n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM3C n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

XM4A n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM4B n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM4C n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* output device, ratio 5/3, a balance of ea's rate against the outer margin
XM6A out n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM6B out n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM6C out n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM6D out n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM6E out n1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

XM7A n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM7B n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM7C n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM7D n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM7E n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* ----------------------------------------------------------------------------
* PMOS fold mirror
* ----------------------------------------------------------------------------
* 134 um2 a side for 1.2 mV. W/L 69 holds the output device in weak
* inversion, so ea reaches within about 0.1 V of VIN at ff_hot. L 1.4 sets
* ro_p and the gain near 36 dB. Four W 24 units a side, interdigitated.
XM8A n3  n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM8B n3  n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM8C n3  n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM8D n3  n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM9A out n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM9B out n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM9C out n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XM9D out n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=24 l=1.4 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* ----------------------------------------------------------------------------
* Output damper
* ----------------------------------------------------------------------------
* M13 driving the pass gate shows a negative input conductance near 4 MHz,
* which the damper holds positive. RD sets ea's impedance at crossover and
* scales with 1/tail, so the ea pole moves out while the crossover stays.
* CD 2.5 pF holds the outer margin at ff_cold, 50 mA with both extractions.
* RD is sixteen 12 um strips of the fixed-width 0.35 um device as drawn,
* 223 kOhm at tt (1112 Ohm/um and 590 Ohm a strip on its own model).
XRD1  out  nd1  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD2  nd1  nd2  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD3  nd2  nd3  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD4  nd3  nd4  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD5  nd4  nd5  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD6  nd5  nd6  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD7  nd6  nd7  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD8  nd7  nd8  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD9  nd8  nd9  vss sky130_fd_pr__res_high_po_0p35 l=12
XRD10 nd9  nd10 vss sky130_fd_pr__res_high_po_0p35 l=12
XRD11 nd10 nd11 vss sky130_fd_pr__res_high_po_0p35 l=12
XRD12 nd11 nd12 vss sky130_fd_pr__res_high_po_0p35 l=12
XRD13 nd12 nd13 vss sky130_fd_pr__res_high_po_0p35 l=12
XRD14 nd13 nd14 vss sky130_fd_pr__res_high_po_0p35 l=12
XRD15 nd14 nd15 vss sky130_fd_pr__res_high_po_0p35 l=12
XRD16 nd15 nd   vss sky130_fd_pr__res_high_po_0p35 l=12
* The kit's MIM generator stops at 30 um, so CD is drawn as five 15.7 um
* units.
XCDA nd vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCDB nd vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCDC nd vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCDD nd vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCD2 nd vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
.ends error_amp
