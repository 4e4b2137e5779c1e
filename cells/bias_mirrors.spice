* ----------------------------------------------------------------------------
* bias_mirrors.spice  wide-swing cascode mirrors from the bench current
* ----------------------------------------------------------------------------

.subckt bias_mirrors vin vss ibias vbp ibp ibn ibf

* ----------------------------------------------------------------------------
* NMOS reference
* ----------------------------------------------------------------------------
* IBIAS drops across RN to give the cascode gate (ibias) above the mirror
* gate (ngate), so every NMOS mirror device sits near 0.2 V of Vds.
* RN is nine strips of the fixed-width 0.35 um device as drawn, 88 kOhm at tt.
XRN1 ibias rn1 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRN2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRN3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRN4 rn3 rn4 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRN5 rn4 rn5 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRN6 rn5 rn6 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRN7 rn6 rn7 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRN8 rn7 rn8 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRN9 rn8 ngate vss sky130_fd_pr__res_high_po_0p35 l=8.2
XMN1  nx1   ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC1 ngate ibias nx1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* PMOS reference, vbp
* ----------------------------------------------------------------------------
XMN2  nx2   ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC2 pcasc ibias nx2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRP1 vbp rp1 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRP2 rp1 rp2 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRP3 rp2 rp3 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRP4 rp3 rp4 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRP5 rp4 rp5 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRP6 rp5 rp6 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRP7 rp6 rp7 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRP8 rp7 rp8 vss sky130_fd_pr__res_high_po_0p35 l=8.2
XRP9 rp8 pcasc vss sky130_fd_pr__res_high_po_0p35 l=8.2
XMPC1 vbp   pcasc px1 vin sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP1  px1   vbp   vin vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
* ibp, 2 uA sink
XMN5  nx5   ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC5 ibp   ibias nx5 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ibf, 2 uA sink
XMN6  nx6   ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC6 ibf   ibias nx6 vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ibn, 1 uA source, two PMOS units in series
XMP7A px7a  vbp   vin  vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP7B px7   vbp   px7a vin sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC7 ibn   pcasc px7 vin sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends bias_mirrors
