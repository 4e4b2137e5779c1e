Input pair in triode at ff_hot
==============================

A pair of W 120, L 0.5 (W/L 240) was tried for the highest gm/Id. At ff_hot the
lvt pair needs a Vsg of only 0.19 V at 6 uA, while the NMOS diodes under it (L 8)
need a Vgs near 0.65 V. With both inputs at 0.6 V the pair was left with a Vsd of
about 0.16 V, and the gain fell to 27 dB with the floor at 0.2 V
(``signoff sim signoff/citron_rail.toml error_amp --corner ff_hot``).

The pair keeps its 60 um2 of gate area at W 60, L 1. Its Vsg rises by about 0.1 V,
so the pair Vsd at ff_hot is 0.17 V and the gain recovers to 33 dB. The bench now
prints ``pair_vsd_v`` to keep this margin in view.
