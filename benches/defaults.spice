* ----------------------------------------------------------------------------
* defaults.spice  bench parameters for rows that set none
* ----------------------------------------------------------------------------
* The typical regulation row runs the load step without an ESR value.
* A row that sets esr overrides it.
.param esr = 0
