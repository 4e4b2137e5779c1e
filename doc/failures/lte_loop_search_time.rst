.. ----------------------------------------------------------------------------
.. lte_loop_search_time.rst  lte_loop search for the set current too slow
.. ----------------------------------------------------------------------------

LTE loop search for the set current too slow
============================================

The ``lte_loop`` testbench found the feedback input for its set pass current with a 1 mV
sweep over 0.45 to 0.75 V and a 2 uV sweep over 2 mV around the crossing, 1305 points, each
of which needed gmin stepping. One run took 64 to 319 s of CPU time at ff_cold, ff_hot and
ss_cold, and the 25 runs of the sign-off took about 6,700 s.

A servo was tried first: a behavioural source set the feedback input from the gap between the
pass current and its set value through 1 GOhm, so that one operating point would hold the
answer. Newton converged on a false solution with the input at -50 MV and the pass device
off. With the input clamped to 0.45 to 0.75 V, gmin stepping failed and the solution was
void. A false-position search on the linear gap worked, but needed 58 points at ff_cold and no
load, close to its limit, because the pass current spans six decades over the range. The
control language also gives only six digits when a vector is copied into a variable, which
stalls such a search, so the search keeps its numbers as vectors in a plot of its own.

The testbench now runs the Illinois variant of false position on the log ratio of the pass
current to its set value, from both ends of the range, to a ratio within 1e-5. It takes 4 to
20 operating points and 5 to 7 s of CPU time per run, and the phase margin agrees with the
sweep within 0.001 deg at the six points measured (ff_cold, ff_hot and ss_cold, 0 and 50 mA).
