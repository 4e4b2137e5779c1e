* ----------------------------------------------------------------------------
* supply.spice  bench supply, reference and bias current
* ----------------------------------------------------------------------------
* A bench drives either source in AC by setting its parameter to 1 after the
* include, because ngspice keeps the last definition of a parameter.
.param supply_ac = 0
.param reference_ac = 0

* bias current and reference source resistance, which a run's --at overrides
.param ibias_current   = 2u
.param vref_resistance = 1k

Vsupply  supply  0      DC {vdd} AC {supply_ac}
Rsupply  supply  vin    0.1
Vrefs    vrefs   0      DC 0.6 AC {reference_ac}
Rref     vrefs   vref   {vref_resistance}
Ibias    vin     ibias  {ibias_current}
Vret     vss     0      0

* en held high, as an integrator ties it to VIN
Ren      vin     en     1k
