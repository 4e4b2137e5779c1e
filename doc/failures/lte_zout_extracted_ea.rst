.. ----------------------------------------------------------------------------
.. lte_zout_extracted_ea.rst  zout ratio and outer loop, extracted
.. ----------------------------------------------------------------------------

Zout ratio and outer loop on the extracted blocks
=================================================

With the drawn LTE buffer in the regulator, the zout ratio at tt is 0.2522 against its
limit of 0.25, where the schematic without wire loads gives 0.2397 (``signoff sim
signoff/citron_rail.toml zout --corner tt``, extracted buffer and schematic). The buffer
alone still meets its own row with margin, because its testbench holds ea with an ideal
source.

Magic's extraction puts 10.5 fF between ea and out and 9.1 fF between ea and n2. In the
regulator, ea is the amplifier's high-impedance output, so it follows N2 and the output
through these and the loop gain of the buffer falls. The schematic with every extracted
capacitance added gives 0.2549, and 0.2453 when the ea-to-n2 and ea-to-out ones are left
out (same command with ``--schematic``). An extraction of M13 alone without its metal 2
buses gives 0.42 fF from the gate to each of its 41 source and drain strips, so about 18 fF
of the 20 fF belongs to the finger structure and no routing change can remove it.

The same couplings, with the amplifier's extracted output node, also cost the outer loop.
With all three blocks extracted and XM12 at ratio 11, the undershoot at ff_hot with ESR 0
was 40.02 mV against 40 mV and the least phase margin 45.6 deg at ff_cold, 50 mA, ESR 0,
where the schematic without wire loads gave 38.47 mV and 51.2 deg. Moving the amplifier's
output track to metal 3 and trimming it to the M6 units left the output node at 36.7 fF,
because the gate-to-drain fringe of M6 and M9 is most of it, so the layout held no lever.

XM12 was first given 24 fingers in place of 22 (ratio 12), which lifts I13 from about 12 to
14 uA. On the extracted blocks the zout ratio at tt became 0.2311, the undershoot 39.42 mV
and the least margin 46.8 deg, but the larger I13 took the low end of the gate window
further down. In the whole run of ``.ci/run`` seven of the 30 samples at ss_cold and 1.62 V
collapsed at 50 mA (vout_low -6.67 V at mean less 3 sigma) and psr fell to 19.1 dB.

XM15 was then given 11 fingers in place of 9 (ratio 11.7), so that I13 returns to about
12 uA while both mirrors, and so both couplings, carry more gm. That recovered the low end
(vout_low 1.1658 V at ss_cold and 1.62 V over 30 samples, psr 24.9 dB) and kept the zout
ratio at 0.227, but the undershoot at ff_hot rose to 40.12 mV, since it had followed I13.
The damper's CD2 unit went from 15.8 to 11.2 um (2.5 to 2.25 pF), which trades margin for
undershoot. The extracted blocks then give a zout ratio of 0.2277 at tt, an undershoot of
39.51 mV at ff_hot and a least phase margin of 45.87 deg at ff_cold, 50 mA, ESR 0
(``signoff sim signoff/citron_rail.toml zout --corner tt``, ``load_step --corner ff_hot
--at esr=0`` and ``loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --at iload=0.05 --at
esr=0``). Both the outer margin and the undershoot are left with little room.
