.. ----------------------------------------------------------------------------
.. limit_windup.rst  limiter integrator slow to unwind after a short
.. ----------------------------------------------------------------------------

Limiter integrator slow to unwind after a short
===============================================

With MP2 and its sink at 1 uA, a short at 1.98 V had not settled 25 us after it was applied
at tt, ff_cold and ff_hot, and the settled window read 0.05 to 133 mA at tt and 11.5 to
19.6 mA at ff_hot. While the LTE buffer slews the pass gate back up from near 0 V (about 2 us
at ff_hot), the pass current runs at several amperes and MP2 charges CL far past its working
point (vc 1.45 V against 0.82 V at ff_hot). With the pass device then off, only the part of
the sink's current that the 11 mV set point keeps out of MP2, about a quarter of it, discharges
CL, so vc fell at about 0.02 V/us. The limiter's small-signal loop was not the cause: its
phase margin in the short was 75 to 87 deg at tt, ss_hot, ff_cold and ff_hot.

MP2 and its sink now run at twice MP1's current, with the set point at 12 mV, which doubles
the discharge current against MP1's. With MP1 at 1 uA the short settled within 1 % 25 us
after it was applied at ff_hot and 1.98 V, and the limiter drew 3.9 uA at tt and 50 mA. MP1
now runs at 0.5 uA and MP2 at 1 uA, which brings the limiter's share of the quiescent current
to 1.9 uA and the settling to 40 us. The short is held 80 us in the testbench and read over
its last 10 us.
