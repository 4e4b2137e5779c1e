* ----------------------------------------------------------------------------
* ceiling_clamp.spice  output shunt and gate pull-up near ea's ceiling
* ----------------------------------------------------------------------------

.subckt ceiling_clamp vin vss ea gate vout ib

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* The reference side has its gate on VIN and RD in its source, so the sink
* times RD holds the steering point under VIN and the two NMOS thresholds
* cancel. One 41.7 kOhm strip puts the trip 0.18 to 0.25 V under VIN, clear
* of ss_hot's no-load ea at 0.29 V. MD2 loads ea, where W 4 L 2 cost 0.6 deg
* of outer margin at ff_cold, 50 mA, so the pair is W 2 L 1.
XMD1  vin  vin  sref vss  sky130_fd_pr__nfet_01v8     w=2    l=1     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMD2  x    ea   ib   vss  sky130_fd_pr__nfet_01v8     w=2    l=1     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRD   sref ib   vss  sky130_fd_pr__res_high_po_0p35 l=37

* ----------------------------------------------------------------------------
* X load
* ----------------------------------------------------------------------------
* RX (4.5 MOhm, 40 strips) takes the first 0.1 uA of the detector's current
* before MX conducts, so the copies below stay off at every normal operating
* point. X's gain at the trip is 2 (ff_hot) to 9 (ss_cold).
XRX01 vin  rx1  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX02 rx1  rx2  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX03 rx2  rx3  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX04 rx3  rx4  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX05 rx4  rx5  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX06 rx5  rx6  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX07 rx6  rx7  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX08 rx7  rx8  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX09 rx8  rx9  vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX10 rx9  rx10 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX11 rx10 rx11 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX12 rx11 rx12 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX13 rx12 rx13 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX14 rx13 rx14 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX15 rx14 rx15 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX16 rx15 rx16 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX17 rx16 rx17 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX18 rx17 rx18 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX19 rx18 rx19 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX20 rx19 rx20 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX21 rx20 rx21 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX22 rx21 rx22 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX23 rx22 rx23 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX24 rx23 rx24 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX25 rx24 rx25 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX26 rx25 rx26 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX27 rx26 rx27 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX28 rx27 rx28 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX29 rx28 rx29 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX30 rx29 rx30 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX31 rx30 rx31 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX32 rx31 rx32 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX33 rx32 rx33 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX34 rx33 rx34 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX35 rx34 rx35 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX36 rx35 rx36 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX37 rx36 rx37 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX38 rx37 rx38 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX39 rx38 rx39 vss  sky130_fd_pr__res_high_po_0p35 l=100
XRX40 rx39 x    vss  sky130_fd_pr__res_high_po_0p35 l=100
XMX   x    x    vin  vin  sky130_fd_pr__pfet_01v8_lvt w=1    l=2     nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Gate pull-up
* ----------------------------------------------------------------------------
* Ten times MX gives 5 to 10 uA with ea at VIN, which clears the false
* state, while (I13 + 10 uA) through R3 stays far under any gate that trips.
XMPU  gate x    vin  vin  sky130_fd_pr__pfet_01v8_lvt w=10   l=2     nf=1  ad=2.9   as=2.9   pd=20.58 ps=20.58

* ----------------------------------------------------------------------------
* Output shunt
* ----------------------------------------------------------------------------
* L 2 on the PMOS copies keeps their off leakage, which MS multiplies by
* 2000, under 0.3 uA at tt. MS (ratio 10000 to MX) sinks 1.56 mA at ff_hot,
* 1.98 V, no load, where the L 0.15 pass device leaks 0.98 mA with ea at the
* ceiling. At W 400 the shunt left the no-load output 3 mV over vout_high.
XMPS  y    x    vin  vin  sky130_fd_pr__pfet_01v8_lvt w=5    l=2     nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58
XMY   y    y    vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMS   vout y    vss  vss  sky130_fd_pr__nfet_01v8     w=2000 l=0.5   nf=200 ad=290 as=291.45 pd=2058 ps=2068.58

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* MS is undrawn: its gate and drain buses are estimated at 2000 um.
CW1   x    vss  10f
CW2   y    vss  300f
CW3   vout vss  750f

.ends ceiling_clamp
