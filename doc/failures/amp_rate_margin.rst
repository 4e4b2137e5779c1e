.. ----------------------------------------------------------------------------
.. amp_rate_margin.rst  rate of ea against outer and buffer margins
.. ----------------------------------------------------------------------------

Rate of ea against the loop margins
===================================

The undershoot at tt (33.7 mV) is set by the amplifier's transconductance into ea's
capacitance, so the current mirror ratio from the pair to the output was raised. The first
attempt (ratio 7/3, pair at 135 um2) brought the undershoot at tt and ESR 0 to 27.0 mV but left
44.6 deg of outer margin at tt and 42.9 deg at ff_cold (50 mA, ESR 0), with the crossover
moved from 1.17 to 1.50 MHz and the input pole from 27 to 12 MHz. It also cost 8.4 uA. The
crossover and the rate of ea follow the same gm over C, so no linear change buys one without
the other. Ratio 2 with the pair at 86 um2 kept the margin at 47.4 deg at ff_cold.

With the NMOS mirrors then moved to W/L 3 (W 12, L 4) for the floor, the ``zout`` testbench gave
a ratio of 0.2502 at tt, over its 0.25 limit. Both followers of that testbench are driven from
the real amplifier, and the lower resistance and the larger drain capacitance on ea lowered the
plain follower's output impedance (2363 to 2340 Ohm) more than the LTE buffer's. The fold mirror
at W 64 left 0.2500. The damper resistor at L 256 (about 240 kOhm in place of 200 kOhm) gave
0.2492, raised the buffer's own margin at ss_cold with no load from 49.2 to 49.9 deg, and cost
the outer loop 0.8 deg at ff_cold. Each figure comes from the schematic in one ``signoff sim``
run at the corner named (``zout --corner tt``, ``loop --corner tt,ff_cold --at iload=0.05,0
--at esr=0,0.01``, ``lte_loop --corner ss_cold,tt,ss_hot --at iload=0,0.0001``), on a
configuration that differs from ``signoff/citron_rail.toml`` only in reading the trial cells
from a copy under ``build/``.
