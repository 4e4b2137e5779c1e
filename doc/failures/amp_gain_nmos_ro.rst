Gain short with a 0.25 um PMOS output
=====================================

The first cut used pfet_01v8 W 16, L 0.25 for the fold mirror and nfet_01v8 L 6 for
the NMOS mirrors. It gave 32.0 dB at tt with r = ro_n / ro_p of 10.2
(``signoff sim signoff/citron_rail.toml error_amp --corner tt``). With r held at 10 the
gain is close to (gm/Id of the pair) x VA_n / 11, so only the NMOS Early voltage
can raise it. Single-device runs at 10 uA showed that the NMOS ro nearly stops
growing beyond L 6 (2.7 to 4.8 MOhm up to L 16) and depends more on Vds.

The NMOS mirrors moved to L 8 and the fold mirror to pfet_01v8_lvt W 16, L 0.9. The
lower lvt Vsg raises the balance point to 0.84 V at ss_cold, which keeps the NMOS
Vds and ro_n up. Gain is 36.3 dB at tt, and ff_hot still misses (33.1 dB).
