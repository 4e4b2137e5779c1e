.. ----------------------------------------------------------------------------
.. lte_mim_plate_spacing.rst  coupling plate stubs too near the MIM
.. ----------------------------------------------------------------------------

Coupling plate stubs too near the MIM
=====================================

The first drawing of the LTE buffer joined the bottom plates (metal 3) of each coupling's
four MIM units through stubs across their facing edges to a metal 3 bus between the rows,
0.5 um from the plates. Magic's full rules reported 20 errors of capm.11, the spacing of
1.34 um between a MIM and any metal 3 other than its own plate, in ``signoff run
signoff/lte_buffer.toml``. The KLayout deck passed the same layout.

The stubs now leave each plate at its right edge, where the generator's metal 3 runs
1.66 um past the MIM, and the rows are 1.2 um further apart, so the bus stays 1.4 um from
every MIM. Both decks then passed.
