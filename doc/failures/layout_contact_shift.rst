.. ----------------------------------------------------------------------------
.. layout_contact_shift.rst  one-sided gate contact moved the device
.. ----------------------------------------------------------------------------

One-sided gate contact moved the device
=======================================

The first draft of the bias mirrors placed every device with its gate contacted on one side
only (``topc 0`` or ``botc 0``), at coordinates worked out from a device with contacts on
both sides. LVS matched, but both DRC decks found metal-1 spacing under 0.14 um beside the
PMOS cascode gates (``signoff run signoff/bias_mirrors.toml``, first layout).

With one contact head, Magic's generator centres the cell on the diffusion and the poly
together, so the diffusion sits off the cell origin by half a head: 0.155 um for the nfet
and 0.18 um for the pfet, away from the contact. The drawn pcasc line then met the cascode
gate bars 0.09 um off their centre and left a notch.

The ``device`` procedure now moves the origin by that amount, so every script gives the
centre of the diffusion. Dumps of the generator's cells for W 4 and W 8, L 1 and L 4 gave the
same two offsets.
