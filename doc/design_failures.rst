.. ---------------------------------------------------------------------------
.. design_failures.rst  failures met while designing, with cause and fix
.. ---------------------------------------------------------------------------

===============
Design Failures
===============

Each entry gives what failed, its cause and the fix.

1. Spur bench too coarse in time
================================

The first rotation runs at tt, with no mismatch, gave a worst spur of -67 dBc and a step RMS of
0.27 ps. Run again with a 4 ps maximum step, the same netlist gave -99 dBc and 0.007 ps. The
difference was interpolation error of the edge crossings at a 20 ps maximum step. The error falls
roughly with the square of the step, so the rotation bench now limits the step to 10 ps.

2. Whole-macro runs dominated by set-up
=======================================

A 0.1 ns transient of the whole macro took 44 s, of which about 36 s was spent instantiating the
kit's device subcircuits. A 1 ps print step had also capped the solver step at 1 ps, which took
a 20 ns run from 68 s to 271 s. The benches now give a larger print step with an explicit maximum
step, and a run's length is fixed per bench.

3. Loose tolerance in the count bench
=====================================

To halve the count bench's run time it was tried with reltol = 3e-3. It passed at tt, but its
/4 periods read from 3.79 to 4.16 T_in and one low time read 0.94 T_in, where the same macro at
the default tolerance reads within 0.01 T_in. The solver's steps across an edge had grown so far
that linear interpolation of the crossing was off by up to 100 ps, most of the quarter-period
window. The count and startup benches keep the default tolerance.
