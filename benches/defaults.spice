* ----------------------------------------------------------------------------
* defaults.spice  bench parameters for rows that set none
* ----------------------------------------------------------------------------
* The typical regulation row runs the load step without an ESR value.
* A row that sets esr overrides it.
.param esr = 0

* off-chip capacitor
.param cout = 1u
.param esl  = 1n

* bias current and reference source resistance
.param ibias_current   = 2u
.param vref_resistance = 1k
