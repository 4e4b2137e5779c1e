* ----------------------------------------------------------------------------
* lte_buffer.spice  LTE buffer driving the pass gate
* ----------------------------------------------------------------------------

.subckt lte_buffer vin vss ea out ibp ibn n2 n2c
* n2 and n2c are one net in citron_ldo. They stay two ports so that the
* lte_loop testbench can break the local loop between them.

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* n-well on ea, so the threshold falls with Vsg: about 80 mV more gate
* window at ss_cold. W 300 lifts ea at ss_cold by about 17 mV, but against a
* follower of its own width and current the zout ratio passes 0.25. Drawn as
* two rows of 20 fingers of W 5.
XM13  n2   ea   out  ea   sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35  nf=40 ad=29    as=31.9  pd=211.6 ps=232.76
* R3 23.4 kOhm, so that N2 stays 4 Ut under the ss_cold gate with I13 at
* its 3 sigma high. Four strips of the fixed-width 1.41 um device as drawn.
XR3A  n2   r31  vss  sky130_fd_pr__res_high_po_1p41 l=24.2
XR3B  r31  r32  vss  sky130_fd_pr__res_high_po_1p41 l=24.2
XR3C  r32  r33  vss  sky130_fd_pr__res_high_po_1p41 l=24.2
XR3D  r33  vss  vss  sky130_fd_pr__res_high_po_1p41 l=24.2

* ----------------------------------------------------------------------------
* Source mirror, 2 uA to 24 uA
* ----------------------------------------------------------------------------
* M11 is four strings of two M12 fingers in series, one 8-finger row in
* the layout. Four times the area of two fingers halves its share of I13's
* spread, and its gate sits behind Rc1, so the coupling does not see it.
* The strings carry about 5 % more current for M12 at tt and 11 % more at
* ss_cold than two single fingers would.
XM11A1 m11a ibp  vin  vin  sky130_fd_pr__pfet_01v8     w=2.1  l=0.35  nf=1  ad=0.3045 as=0.609  pd=2.39  ps=4.78
XM11A2 ibp  ibp  m11a vin  sky130_fd_pr__pfet_01v8     w=2.1  l=0.35  nf=1  ad=0.3045 as=0.3045 pd=2.39  ps=2.39
XM11B1 m11b ibp  vin  vin  sky130_fd_pr__pfet_01v8     w=2.1  l=0.35  nf=1  ad=0.3045 as=0.3045 pd=2.39  ps=2.39
XM11B2 ibp  ibp  m11b vin  sky130_fd_pr__pfet_01v8     w=2.1  l=0.35  nf=1  ad=0.3045 as=0.3045 pd=2.39  ps=2.39
XM11C1 m11c ibp  vin  vin  sky130_fd_pr__pfet_01v8     w=2.1  l=0.35  nf=1  ad=0.3045 as=0.3045 pd=2.39  ps=2.39
XM11C2 ibp  ibp  m11c vin  sky130_fd_pr__pfet_01v8     w=2.1  l=0.35  nf=1  ad=0.3045 as=0.3045 pd=2.39  ps=2.39
XM11D1 m11d ibp  vin  vin  sky130_fd_pr__pfet_01v8     w=2.1  l=0.35  nf=1  ad=0.3045 as=0.609  pd=2.39  ps=4.78
XM11D2 ibp  ibp  m11d vin  sky130_fd_pr__pfet_01v8     w=2.1  l=0.35  nf=1  ad=0.3045 as=0.3045 pd=2.39  ps=2.39
* short and wide for gm/Id near 16 with a small gate load on N2. 23 fingers
* against the strings of M11 set I12 near 24 uA at tt, as 24 fingers did
* against two single ones, so the quiescent current stays where it was.
XM12  out  gp   vin  vin  sky130_fd_pr__pfet_01v8     w=48.3 l=0.35  nf=23 ad=7.0035 as=7.6125 pd=54.97 ps=59.75
* 1.46 MOhm with 2 pF puts the coupling corner at 54 kHz. Rc1 and Rc2 are
* 35 strips each of the fixed-width 0.35 um device as drawn.
XRc1_01 ibp  rp1  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_02 rp1  rp2  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_03 rp2  rp3  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_04 rp3  rp4  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_05 rp4  rp5  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_06 rp5  rp6  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_07 rp6  rp7  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_08 rp7  rp8  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_09 rp8  rp9  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_10 rp9  rp10 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_11 rp10 rp11 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_12 rp11 rp12 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_13 rp12 rp13 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_14 rp13 rp14 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_15 rp14 rp15 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_16 rp15 rp16 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_17 rp16 rp17 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_18 rp17 rp18 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_19 rp18 rp19 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_20 rp19 rp20 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_21 rp20 rp21 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_22 rp21 rp22 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_23 rp22 rp23 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_24 rp23 rp24 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_25 rp24 rp25 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_26 rp25 rp26 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_27 rp26 rp27 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_28 rp27 rp28 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_29 rp28 rp29 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_30 rp29 rp30 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_31 rp30 rp31 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_32 rp31 rp32 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_33 rp32 rp33 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_34 rp33 rp34 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc1_35 rp34 gp   vss  sky130_fd_pr__res_high_po_0p35 l=37
* Four 15.7 um units in place of one 31.6 um plate, because the kit's MIM
* generator stops at 30 um. Their doubled perimeter keeps 2.02 pF at tt.
XCc1a n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc1b n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc1c n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc1d n2c  gp         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7

* ----------------------------------------------------------------------------
* Shunt mirror, 1 uA to 11.7 uA
* ----------------------------------------------------------------------------
* L 0.75 keeps the gate load on N2 near half that of L 1, and holds the
* shunt current against its drain voltage under M12's with M13 off. M14 is
* two strings of two W 1.5 fingers in series, for four times the area.
XM14A1 m14a ibn  vss  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.75  nf=1  ad=0.2175 as=0.435  pd=1.79  ps=3.58
XM14A2 ibn  ibn  m14a vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.75  nf=1  ad=0.2175 as=0.2175 pd=1.79  ps=1.79
XM14B1 m14b ibn  vss  vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.75  nf=1  ad=0.2175 as=0.435  pd=1.79  ps=3.58
XM14B2 ibn  ibn  m14b vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.75  nf=1  ad=0.2175 as=0.2175 pd=1.79  ps=1.79
* Ratio 11.7 (11 fingers) leaves I13 near 12 uA at tt for the zout ratio.
XM15  out  gn   vss  vss  sky130_fd_pr__nfet_01v8     w=17.6 l=0.75  nf=11 ad=2.32  as=2.784 pd=18.9  ps=22.68
XRc2_01 ibn  rn1  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_02 rn1  rn2  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_03 rn2  rn3  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_04 rn3  rn4  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_05 rn4  rn5  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_06 rn5  rn6  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_07 rn6  rn7  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_08 rn7  rn8  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_09 rn8  rn9  vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_10 rn9  rn10 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_11 rn10 rn11 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_12 rn11 rn12 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_13 rn12 rn13 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_14 rn13 rn14 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_15 rn14 rn15 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_16 rn15 rn16 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_17 rn16 rn17 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_18 rn17 rn18 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_19 rn18 rn19 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_20 rn19 rn20 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_21 rn20 rn21 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_22 rn21 rn22 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_23 rn22 rn23 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_24 rn23 rn24 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_25 rn24 rn25 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_26 rn25 rn26 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_27 rn26 rn27 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_28 rn27 rn28 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_29 rn28 rn29 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_30 rn29 rn30 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_31 rn30 rn31 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_32 rn31 rn32 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_33 rn32 rn33 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_34 rn33 rn34 vss  sky130_fd_pr__res_high_po_0p35 l=37
XRc2_35 rn34 gn   vss  sky130_fd_pr__res_high_po_0p35 l=37
XCc2a n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc2b n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc2c n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7
XCc2d n2c  gn         sky130_fd_pr__cap_mim_m3_1  w=15.7 l=15.7

.ends lte_buffer
