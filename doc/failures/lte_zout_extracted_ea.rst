.. ----------------------------------------------------------------------------
.. lte_zout_extracted_ea.rst  zout ratio on the extracted LTE buffer
.. ----------------------------------------------------------------------------

Zout ratio on the extracted LTE buffer
======================================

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

No fix has been made. The remedy is more attenuation 1 + K in the buffer's schematic, which
the buffer's budget already asks for (a ratio of 0.2).
