.. ----------------------------------------------------------------------------
.. limit_follower_headroom.rst  limiter follower onto ea short of headroom
.. ----------------------------------------------------------------------------

Limiter follower onto ea short of headroom
==========================================

The first limiter lifted ea through an NMOS source follower from VIN (MCL, nfet_01v8_lvt) with
its gate on the integrator node vc. At ff_hot and 1.98 V a short let 1.08 A through with
W 10, L 0.5 and 669 mA with W 40, L 0.15, because vc reached its ceiling (1.80 V) with ea at
only 1.27 V. There the pass device needs its gate at 1.51 to 1.62 V for 200 to 75 mA with
1.96 V across it (single-device operating points), and the gate sits within 0.05 V of ea, so
ea must reach about 0.4 V under VIN. The follower cannot get there: W 40 at L 0.15 with its
body on its own source carries 0.48 uA at ff_hot with ea at 1.58 V and vc at 1.84 V, against
the amplifier's sink of about 26 uA.

The limiter now lifts ea with a PMOS mirror from VIN (MN3 from vc, MPD and MCL at 1 to 10),
which reaches the ceiling at every corner. A 21.8 kOhm load switched onto ea by vc takes the
place of the follower's low output impedance, so the integrator on vc stays the loop's one slow
pole. The short current is then 128 to 166 mA over the corners at 1.62 and 1.98 V (short
testbench).
