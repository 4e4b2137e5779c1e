test case: two-pole loop of ideal elements around the Tian probe
* ----------------------------------------------------------------------------
* two_pole_loop.sp  test case, ideal two-pole loop
* ----------------------------------------------------------------------------
* Loop gain 100 with poles at 1 kHz and 200 kHz, negative feedback.

* first stage, inverting, gain 100, pole 1 kHz
G1       n1   0     x    0     10m
R1       n1   0     10k
C1       n1   0     15.9155n

* second stage, gain 1 into the 2k load at x, pole 200 kHz
G2       0    drv   n1   0     1m
R2       drv  0     2k
C2       drv  0     795.775p
Rload    x    0     2k

* probe
Vtian    x    drv   DC 0 AC 0
Itian    0    x     DC 0 AC 0

.control
set num_threads=1

alter Vtian acmag=1
ac dec 50 1 100meg
wrdata two_pole_v.txt v(x) i(Vtian)

alter Vtian acmag=0
alter Itian acmag=1
ac dec 50 1 100meg
wrdata two_pole_i.txt v(x) i(Vtian)
.endc

.end
