* ----------------------------------------------------------------------------
* enable.spice  enable input and power-down switches
* ----------------------------------------------------------------------------

.subckt enable vin vss en off ibias ibin vbp ea gate vout

* ----------------------------------------------------------------------------
* Schmitt input
* ----------------------------------------------------------------------------
* Thresholds near 0.6 VIN rising and 0.35 VIN falling at every corner. MP3 at
* minimum width and L 2 sets the falling one, MN3 the rising one.
XMP1  pstk en   vin  vin  sky130_fd_pr__pfet_01v8  w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMP2  off  en   pstk vin  sky130_fd_pr__pfet_01v8  w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMP3  pstk off  vss  vin  sky130_fd_pr__pfet_01v8  w=0.42 l=2    nf=1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2  off  en   nstk vss  sky130_fd_pr__nfet_01v8  w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN1  nstk en   vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMN3  nstk off  vin  vss  sky130_fd_pr__nfet_01v8  w=0.6  l=0.5  nf=1  ad=0.174 as=0.174 pd=1.78  ps=1.78

* on, the complement of off
XMP4  on   off  vin  vin  sky130_fd_pr__pfet_01v8  w=2    l=0.15 nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN4  on   off  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.15 nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The transmission gate opens the ibias pin, so the bias source is no longer
* drawn, and MBN grounds the bias block's input, so every NMOS mirror is off.
* W 4 keeps the drop under 10 mV at ss_cold, so the pin stays near 1 V.
XMTN  ibias on  ibin vss  sky130_fd_pr__nfet_01v8  w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMTP  ibias off ibin vin  sky130_fd_pr__pfet_01v8  w=4    l=0.15 nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMBN  ibin off  vss  vss  sky130_fd_pr__nfet_01v8  w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMBP  vbp  on   vin  vin  sky130_fd_pr__pfet_01v8  w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Amplifier output and pass gate
* ----------------------------------------------------------------------------
* ea goes up with the gate, so M13 cannot conduct from the pulled-up gate.
* MGP takes the 30 pF gate to VIN in about 100 ns.
XMEA  ea   on   vin  vin  sky130_fd_pr__pfet_01v8  w=1    l=0.5  nf=1  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMGP  gate on   vin  vin  sky130_fd_pr__pfet_01v8  w=8    l=0.15 nf=2  ad=1.16  as=2.32  pd=9.16  ps=18.32

* ----------------------------------------------------------------------------
* Output discharge
* ----------------------------------------------------------------------------
* Sized against the pass device's leakage with its gate at VIN, 1.4 mA at
* ff_hot, so the disabled output rests under about 30 mV there. L 0.18 keeps
* its own leakage at ff_hot near 1 uA while enabled.
XMDS  vout off  vss  vss  sky130_fd_pr__nfet_01v8  w=24   l=0.18 nf=4  ad=3.48  as=5.22  pd=13.16 ps=19.74

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
CW1   off  vss  5f
CW2   on   vss  10f

.ends enable
