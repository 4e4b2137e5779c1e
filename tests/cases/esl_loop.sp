test case: loop with an ESL output node and three 0 dB crossings
* ----------------------------------------------------------------------------
* esl_loop.sp  test case, ideal loop crossing thrice
* ----------------------------------------------------------------------------
* The output node is 20 Ohm beside 1 uF, 10 mOhm and 1 nH in series, driven
* by 20 S. Poles at 20 MHz and three at 150 MHz. The loop gain falls through
* 0 dB near 2.5 MHz, rises through it above the 5 MHz resonance and falls
* again near 137 MHz, where the margin is least.

* inverting stage, pole 20 MHz
G1       n1   0     x    0     1m
R1       n1   0     1k
C1       n1   0     7.95775p

* three stages, pole 150 MHz each
G2       0    n2    n1   0     1m
R2       n2   0     1k
C2       n2   0     1.06103p
G3       0    n3    n2   0     1m
R3       n3   0     1k
C3       n3   0     1.06103p
G4       0    n4    n3   0     1m
R4       n4   0     1k
C4       n4   0     1.06103p

* output node
Gout     0    drv   n4   0     20
Rload    drv  0     20
Resr     drv  esl   10m
Lesl     esl  cap   1n
Cout     cap  0     1u

* probe
Vtian    x    drv   DC 0 AC 0
Itian    0    x     DC 0 AC 0

.control
set num_threads=1

alter Vtian acmag=1
ac dec 100 100 1g
wrdata esl_v.txt v(x) i(Vtian)

alter Vtian acmag=0
alter Itian acmag=1
ac dec 100 100 1g
wrdata esl_i.txt v(x) i(Vtian)
.endc

.end
