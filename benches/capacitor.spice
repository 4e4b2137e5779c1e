* ----------------------------------------------------------------------------
* capacitor.spice  off-chip output capacitor with its ESR and ESL
* ----------------------------------------------------------------------------
* The ESR is held at 1 uOhm or more, because ngspice refuses a resistor of
* zero. The capacitance, ESR and ESL default to 1 uF, 0 and 1 nH in
* defaults.spice.
Cout  vout  cesr  {cout}
Resr  cesr  cesl  {max(esr, 1e-6)}
Lesl  cesl  0     {esl}
