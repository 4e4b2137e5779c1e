.. ----------------------------------------------------------------------------
.. lte_diode_join_notch.rst  metal 1 notch at the XM14 diode join
.. ----------------------------------------------------------------------------

Metal 1 notch at the XM14 diode join
====================================

XM14's drain strip is joined to its own gate bar by a metal 1 rectangle beside the via1 pad
that takes ibn to metal 2. The first drawing left 0.01 um between that rectangle and the
pad above the gate bar, and both decks reported the notch as a metal 1 spacing error
(m1.2 in KLayout, met1.2 in Magic) in ``signoff run signoff/lte_buffer.toml``. The join now
overlaps the via pad, and the notch is gone.
