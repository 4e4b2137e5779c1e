* ----------------------------------------------------------------------------
* step_load.spice  load current of the 0 to 50 mA step and back
* ----------------------------------------------------------------------------
* The release waits out the couplings' slow recovery, near 90 us at ss_cold.
* A shorter run than the release sees the first edge alone.
.param step_at      = 10u
.param step_edge    = 100n
.param step_current = 50m
.param release_at   = 700u

Iload  vout  0  PWL(0 0 {step_at} 0 {step_at + step_edge} {step_current}
+                   {release_at} {step_current} {release_at + step_edge} 0)
