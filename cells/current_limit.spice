* ----------------------------------------------------------------------------
* current_limit.spice  output current limit sensed on the source side
* ----------------------------------------------------------------------------

.subckt current_limit vin vss gate vout ea vbp off

* ----------------------------------------------------------------------------
* Sense
* ----------------------------------------------------------------------------
* Four fingers of the pass device, 1/765 of its width, for half of
* one finger's threshold spread. Their drains are on vout, so they see the
* pass device's drain voltage, and their current is delivered to the load.
* The n-well is on their own source, as the pass device's is.
XMSN  vout gate sense sense sky130_fd_pr__pfet_01v8     w=40   l=0.15  nf=4  ad=5.8   as=6.67  pd=46.32 ps=53.28
* Sixteen 1.2 kOhm strips in parallel, 75 Ohm. The limit drops only 12 mV,
* so the sense device's degeneration moves the copy ratio little between
* regulation and a short.
XRSN1  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN2  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN3  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN4  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN5  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN6  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN7  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN8  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN9  vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN10 vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN11 vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN12 vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN13 vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN14 vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN15 vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4
XRSN16 vin  sense vss  sky130_fd_pr__res_high_po_1p41 l=4

* ----------------------------------------------------------------------------
* Set point
* ----------------------------------------------------------------------------
* Ten strips of the sense unit in series carry MP2's 1 uA, so the set
* point is 12 mV across RSN in every resistor corner.
XRO1  vin  ro1  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO2  ro1  ro2  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO3  ro2  ro3  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO4  ro3  ro4  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO5  ro4  ro5  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO6  ro5  ro6  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO7  ro6  ro7  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO8  ro7  ro8  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO9  ro8  ro9  vss  sky130_fd_pr__res_high_po_1p41 l=4
XRO10 ro9  ref  vss  sky130_fd_pr__res_high_po_1p41 l=4

* ----------------------------------------------------------------------------
* Comparator pair
* ----------------------------------------------------------------------------
* 64 um2 a side against the 12 mV set point. Twice that put d1's pole
* near the limiter's crossover. L 8 keeps MP2's drain-induced shift small
* while vc swings. MP2 and its sink are twice MP1 and its sink, because
* after the windup of a short's first microseconds the sink discharges CL
* with only the part of its current that the set point keeps out of MP2,
* about 30 %.
XMP1  d1   d1   sense vin  sky130_fd_pr__pfet_01v8     w=8    l=8     nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMP2  vc   d1   ref   vin  sky130_fd_pr__pfet_01v8     w=16   l=8     nf=2  ad=2.32  as=4.64  pd=16.58 ps=33.16

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* Four bias reference units in series give 0.5 uA. L 8 on the NMOS side
* raises vc's output resistance.
XMBA  mba  vbp  vin  vin  sky130_fd_pr__pfet_01v8_lvt w=8    l=4     nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMBB  mbb  vbp  mba  vin  sky130_fd_pr__pfet_01v8_lvt w=8    l=4     nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMBC  mbc  vbp  mbb  vin  sky130_fd_pr__pfet_01v8_lvt w=8    l=4     nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMBD  nb   vbp  mbc  vin  sky130_fd_pr__pfet_01v8_lvt w=8    l=4     nf=1  ad=2.32  as=2.32  pd=16.58 ps=16.58
XMND  nb   nb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=8     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMS1  d1   nb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=8     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMS2A vc   nb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=8     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMS2B vc   nb   vss  vss  sky130_fd_pr__nfet_01v8     w=2    l=8     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* Three 30 um units, 5.5 pF, the loop's one slow pole in a short.
XCLA  vc   vss        sky130_fd_pr__cap_mim_m3_1  w=30   l=30
XCLB  vc   vss        sky130_fd_pr__cap_mim_m3_1  w=30   l=30
XCLC  vc   vss        sky130_fd_pr__cap_mim_m3_1  w=30   l=30

* While the regulator is disabled the sinks stop, and MP2's leakage then
* floats vc up to 1.1 to 1.3 V, where MLD and the pull-up draw over 100 uA.
* MOFF holds vc at 0 V from the enable block's off, at VIN while disabled.
XMOFF vc   off  vss  vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5   nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Pull-up onto ea
* ----------------------------------------------------------------------------
* A PMOS mirror lifts ea, because at ff_hot the short needs ea about
* 0.4 V under VIN, where no NMOS follower from VIN can reach. MN3 is
* degenerated by 5.5 kOhm (two strips in parallel) to set the loop gain.
* MCL is ten times MPD and lifts ea against the amplifier's sink.
XMN3  vp   vc   s3   vss  sky130_fd_pr__nfet_01v8     w=2    l=1     nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRS3A s3   vss  vss  sky130_fd_pr__res_high_po_0p35 l=10
XRS3B s3   vss  vss  sky130_fd_pr__res_high_po_0p35 l=10
XMPD  vp   vp   vin  vin  sky130_fd_pr__pfet_01v8     w=2    l=0.5   nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMCL  ea   vp   vin  vin  sky130_fd_pr__pfet_01v8     w=20   l=0.5   nf=4  ad=2.9   as=3.625 pd=22.9  ps=28.625

* ----------------------------------------------------------------------------
* Load on ea
* ----------------------------------------------------------------------------
* While vc is up, 21.8 kOhm to vss makes ea a low-impedance node, so that
* it adds no second slow pole to the integrator. It is off below the set
* point, where vc sits at 0 V.
XMLD  ld   vc   vss  vss  sky130_fd_pr__nfet_01v8     w=4    l=0.5   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XRLD1 ea   rl1  vss  sky130_fd_pr__res_high_po_0p35 l=10
XRLD2 rl1  ld   vss  sky130_fd_pr__res_high_po_0p35 l=10

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* sense runs from the fingers beside the pass device to the pair.
CW1   sense vss 50f

.ends current_limit
