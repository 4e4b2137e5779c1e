* ----------------------------------------------------------------------------
* capacitor.spice  off-chip output capacitor with its ESR and ESL
* ----------------------------------------------------------------------------
* The ESR is held at 1 uOhm or more, because ngspice refuses a resistor of
* zero. A bench whose rows set no ESR takes esr = 0 from defaults.spice.
Cout  vout  cesr  1u
Resr  cesr  cesl  {max(esr, 1e-6)}
Lesl  cesl  0     1n
