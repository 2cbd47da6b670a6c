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

4. Ring bit 0 late at ss_cold
=============================

The first ring8 set R0 through the kit's set flip-flop, which rises about 0.2 ns later than the
reset flip-flop at ss. In the ring bench at ss_cold a shift then left the ring in a wrong state.
Bit 0 is now stored inverted in a reset flip-flop and followed by an inverter, so all eight bits
change through the same fast path.

5. Watchdog firing once at start
================================

An earlier start state of the watchdog (samples seen = 10, last = 00) could make two samples
look equal when exactly one OUTT edge came before the first Q0 edge, and so load R0 once after an
.ic start. The benches now start the watchdog at seen = 01 and last = 00, from which it cannot
fire before its third Q0 edge.

6. Clock skew of small input inverters
======================================

With input inverters near 4/8 um, the spread of CK/CKB skew over mismatch was estimated from the
devices' sensitivities at about 1.9 ps sigma, against a budget of 1.0 ps. The receiver's
inverters are now n 10/0.3 and p 12, which gave 0.72 ps sigma at tt and 1.08 ps at ss_cold over
ten seeds, at a cost of 0.45 mA in inbuf. The 1.0 ps budget is still missed at ss_cold.
