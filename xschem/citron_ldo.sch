v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {citron_ldo  1.2 V, 50 mA LDO, top level} -320 -300 0 0 0.6 0.6 {}
T {The limiter's off input is held at vss until
the enable block drives it.} 1300 -560 0 0 0.25 0.25 {}
T {n2 and n2c are joined here and stay two ports,
so that the lte_loop testbench can break the
buffer's own loop between them.} 760 400 0 0 0.25 0.25 {}
N -300 -160 0 -160 {lab=vin}
N 0 -160 400 -160 {lab=vin}
N 400 -160 800 -160 {lab=vin}
N 800 -160 1200 -160 {lab=vin}
N 0 -160 0 -80 {lab=vin}
N 400 -160 400 -80 {lab=vin}
N 800 -160 800 -80 {lab=vin}
N 1200 -160 1200 -60 {lab=vin}
N -300 240 -100 240 {lab=vref}
N 100 -40 300 -40 {lab=vbp}
N 100 240 240 240 {lab=target}
N 240 240 240 40 {lab=target}
N 240 40 300 40 {lab=target}
N 500 0 700 0 {lab=ea}
N 900 0 1120 0 {lab=gate}
N 900 40 920 40 {lab=n2}
N 920 40 920 60 {lab=n2}
N 920 60 900 60 {lab=n2}
N 1280 0 1400 0 {lab=vout}
N 1000 160 1000 120 {lab=vsense}
N 1000 120 1400 120 {lab=vsense}
N -300 360 0 360 {lab=vss}
N 0 360 1000 360 {lab=vss}
N 0 300 0 360 {lab=vss}
N 1000 320 1000 360 {lab=vss}
C {devices/iopin.sym} -300 -160 0 1 {name=p1 lab=vin}
C {devices/iopin.sym} 1400 0 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} 1400 120 0 0 {name=p3 lab=vsense}
C {devices/iopin.sym} -300 240 0 1 {name=p4 lab=vref}
C {devices/iopin.sym} -300 0 0 1 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 480 0 1 {name=p7 lab=en}
C {devices/iopin.sym} -300 360 0 1 {name=p6 lab=vss}
C {bias_mirrors.sym} 0 0 0 0 {name=xbias}
C {error_amp.sym} 400 0 0 0 {name=xamp}
C {lte_buffer.sym} 800 0 0 0 {name=xbuf}
C {pass_device.sym} 1200 0 0 0 {name=xpass}
C {divider.sym} 1000 240 0 0 {name=xdiv}
C {soft_start.sym} 0 240 0 0 {name=xsoft}
C {devices/lab_pin.sym} 100 260 0 1 {name=l23 lab=off}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l1 lab=ibp}
C {devices/lab_pin.sym} 100 0 0 1 {name=l2 lab=ibn}
C {devices/lab_pin.sym} 100 20 0 1 {name=l3 lab=ibf}
C {devices/lab_pin.sym} 0 80 3 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 0 180 1 0 {name=l5 lab=vin}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=fb}
C {devices/lab_pin.sym} 400 80 3 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 700 -40 0 0 {name=l8 lab=ibp}
C {devices/lab_pin.sym} 700 40 0 0 {name=l9 lab=ibn}
C {devices/lab_pin.sym} 800 100 3 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 940 240 0 0 {name=l11 lab=fb}
C {devices/lab_wire.sym} 200 -40 0 0 {name=l12 lab=vbp}
C {devices/lab_wire.sym} 170 240 0 0 {name=l13 lab=target}
C {devices/lab_wire.sym} 600 0 0 0 {name=l14 lab=ea}
C {devices/lab_wire.sym} 1040 0 0 0 {name=l15 lab=gate}
C {devices/lab_wire.sym} 920 50 1 0 {name=l16 lab=n2}
C {ceiling_clamp.sym} 1000 -400 0 0 {name=xclamp}
C {devices/lab_pin.sym} 1000 -480 1 0 {name=l17 lab=vin}
C {devices/lab_pin.sym} 1000 -320 3 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l19 lab=ea}
C {devices/lab_pin.sym} 900 -360 0 0 {name=l20 lab=ibf}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l21 lab=gate}
C {devices/lab_pin.sym} 1100 -360 0 1 {name=l22 lab=vout}
C {devices/lab_pin.sym} -100 0 0 0 {name=l24 lab=ibin}
C {enable.sym} -200 600 0 0 {name=xen}
C {devices/lab_pin.sym} -200 500 1 0 {name=l25 lab=vin}
C {devices/lab_pin.sym} -200 760 3 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -300 560 0 0 {name=l27 lab=en}
C {devices/lab_pin.sym} -300 600 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} -100 540 0 1 {name=l29 lab=off}
C {devices/lab_pin.sym} -100 560 0 1 {name=l30 lab=ibin}
C {devices/lab_pin.sym} -100 600 0 1 {name=l31 lab=vbp}
C {devices/lab_pin.sym} -100 640 0 1 {name=l32 lab=ea}
C {devices/lab_pin.sym} -100 680 0 1 {name=l33 lab=gate}
C {devices/lab_pin.sym} -100 720 0 1 {name=l34 lab=vout}
C {current_limit.sym} 1400 -400 0 0 {name=xlim}
C {devices/lab_pin.sym} 1400 -480 1 0 {name=l43 lab=vin}
C {devices/lab_pin.sym} 1400 -320 3 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l45 lab=ea}
C {devices/lab_pin.sym} 1300 -360 0 0 {name=l46 lab=vbp}
C {devices/lab_pin.sym} 1500 -400 0 1 {name=l47 lab=gate}
C {devices/lab_pin.sym} 1500 -360 0 1 {name=l48 lab=vout}
C {devices/lab_pin.sym} 1300 -440 0 0 {name=l49 lab=off}
