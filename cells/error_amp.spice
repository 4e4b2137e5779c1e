* ----------------------------------------------------------------------------
* error_amp.spice  current-mirror OTA with lvt input pair
* ----------------------------------------------------------------------------

.subckt error_amp vin vss inp inn out vbp

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* Six units of the bias_mirrors PMOS reference (2 uA each) give 12 uA.
XM5A tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5B tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5C tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5D tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5E tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM5F tail vbp vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 60 um2 each for a pair offset sigma near 2 mV. W/L is held at 60 because
* a wider pair drops Vsg so far at ff_hot that it leaves saturation.
XM1 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XM2 n2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* ----------------------------------------------------------------------------
* NMOS mirrors, 3 units to 5
* ----------------------------------------------------------------------------
XM3A n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3B n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM3C n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

XM4A n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4B n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4C n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output device, L 8 so that ro_n stays ten times ro_p
XM6A out n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6B out n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6C out n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6D out n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6E out n1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

XM7A n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7B n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7C n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7D n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7E n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ----------------------------------------------------------------------------
* PMOS fold mirror
* ----------------------------------------------------------------------------
* L 0.9 against the NMOS L 8, so ro_p sets the gain and out follows vin.
* The lvt device lifts the balance point and with it the NMOS Vds, which
* keeps ro_n up at ss_cold.
XM8 n3  n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM9 out n3 vin vin sky130_fd_pr__pfet_01v8_lvt w=16 l=0.9 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1 tail vss 5f
CW2 n1   vss 5f
CW3 n2   vss 5f
CW4 n3   vss 5f
CW5 out  vss 5f

* ----------------------------------------------------------------------------
* Output damper
* ----------------------------------------------------------------------------
* M13 driving the 30 to 50 pF pass gate shows a negative input conductance
* near 4 MHz, which peaked the gain of this node by 4 dB and left 23 deg of
* loop margin at 50 mA. 200 kOhm with 2 pF holds the node's conductance
* positive there and lowers the gain above 400 kHz by about 5 dB.
XRD out nd vss sky130_fd_pr__res_high_po w=0.35 l=213
XCD nd vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends error_amp
