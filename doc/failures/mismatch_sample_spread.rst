.. ----------------------------------------------------------------------------
.. mismatch_sample_spread.rst  spread of a 30-sample sigma
.. ----------------------------------------------------------------------------

Spread of a 30-sample sigma
===========================

The same LTE buffer sizes gave three values of I13's sigma at ss_cold, 1.62 V and 50 mA over
30 samples (``signoff sim signoff/citron_rail.toml dc --corner ss_cold --at vdd=1.62
--samples 30 -j 2``): 1.46 uA on an edited copy of main's extraction, 1.85 uA with M13 drawn
as one row of W 7.5 fingers (commit bc2bfc9) and 1.64 uA with M13 drawn as two rows of W 5
fingers (commit a1ee63c). In the second, sample 27 carries 19.3 uA against 17.6 uA at most in
the other samples, and sets (b) of the low end 16 mV worse than the third.

Cause
-----

Each device takes its own draw, and a change of layout renumbers the extracted devices, so
the same sample number holds another set of draws. A sigma from 30 samples has a spread of
about 13 % of its value, so 1.5 to 1.9 uA is one circuit.

Fix
---

None in the circuit. A change of 0.3 uA in the sigma moves (b) by about 23 mV (three times
0.3 uA across R3), so margins of a few millivolts are within the spread. The same run with
``--samples 300`` on commit a1ee63c gives 1.45 uA (10.6 %) about 13.73 uA, and (b) 19 mV
under the gate.
