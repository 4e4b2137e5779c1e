Model block runs: stage gains and node impedances
* ----------------------------------------------------------------------------
* blocks.sp  block gains and node impedances at each load
* ----------------------------------------------------------------------------

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/build/citron_ldo.top.spice

* supply, reference and bias
.include $ROOT/benches/supply.spice

* regulator with its sense line closed for DC and opened for AC
Xreg  vin vout sense vref ibias en vss citron_ldo
Vdiv  vout  open  0
Lopen open  sense 1g
Copen sense drive 1
Vdrive drive 0    DC 0 AC 0

* AC current into the amplifier output and the pass gate
Iea   0 xreg.ea   DC 0 AC 0
Igate 0 xreg.gate DC 0 AC 0

* off-chip capacitor and load
.include $ROOT/benches/capacitor.spice
Iload vout 0    0

.control
set num_threads=1
save v(sense) v(xreg.fb) v(xreg.ea) v(xreg.gate) v(vout) v(vin) i(Vdiv)

foreach load 0 0.0001 0.001 0.01 0.05
  alter Iload dc = $load

  * operating point
  op
  echo "op $load $&v(vout) $&v(xreg.fb) $&v(xreg.ea) $&v(xreg.gate) $&v(vin) $&i(Vdiv)"

  * stage gains, driven at the sense line
  alter Vdrive acmag = 1
  alter Iea acmag = 0
  alter Igate acmag = 0
  ac dec 20 10 100meg
  wrdata gains_$load v(xreg.fb) v(xreg.ea) v(xreg.gate) v(vout)

  * amplifier output impedance
  alter Vdrive acmag = 0
  alter Iea acmag = 1
  ac dec 20 10 100meg
  wrdata zea_$load v(xreg.ea) v(xreg.gate)

  * gate node impedance
  alter Iea acmag = 0
  alter Igate acmag = 1
  ac dec 20 10 100meg
  wrdata zgate_$load v(xreg.gate) v(xreg.ea)
  alter Igate acmag = 0

  * supply feedthrough with the loop open
  alter Vsupply acmag = 1
  ac dec 20 10 100meg
  wrdata supply_$load v(vin) v(xreg.ea) v(xreg.gate) v(vout)
  alter Vsupply acmag = 0
end
.endc
.end
