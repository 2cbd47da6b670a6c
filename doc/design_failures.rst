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

7. Slow, poorly matched falling phase edges
============================================

The first latch pulled one output down through its tail and let the other rise through a 3 um
cross-coupled pMOS. Every phase therefore rose on a tail pull-down but fell on that pMOS pulling
up against the latch, so the falling edges' position errors were 2.3 to 2.9 times the rising
ones. The spur figure, which then used rising edges only, did not show it. The latch is now a
complementary clocked latch: a pMOS input pair on a pMOS tail clocked by the opposite clock pulls
the other output up on every transparent phase. The spur figure is taken from both edges of OUT.

8. Complementary latch stuck with equal outputs
===============================================

The first sizing of the complementary latch (pMOS tail and inputs 32 and 16 um, keeper 1 and
0.5 um) stuck at tt on two of four mismatch seeds after a normal start, in a state where both
outputs of each latch are equal, high and low in turn round the ring. Each latch's input pairs
then hold the next latch in the same pattern. A stronger keeper (pMOS 2, nMOS 0.8 um) and input
pair (pMOS 12 um on a 24 um tail) now resolve the state within about 2 ns. The own row
startup_stuck_divider starts every corner from it.

9. Watchdog firing after a short clear
======================================

With a weak slave keeper in the shared flip-flop, a short watchdog clear at ss_cold in /3.5 did
not always complete, so the watchdog fired in normal operation and a shift was missed. The slave
keeper is now a full-strength clocked inverter, so a clear of 0.2 ns completes at ss_cold.

10. Even and odd phases apart in the extracted core
===================================================

The first drawn core matched the total capacitance of every phase net and latch output within
0.1 %, yet at nominal devices the phases of the CK latches rose 2 ps and fell 4 ps later than
those of the CKB latches, a -49 dBc spur at f_out/2 with no mismatch at all. The two wires of
the long ring links ran side by side and coupled 10.8 fF, against 7.0 fF on the short links,
and the trims had made up the totals with ground capacitance. Two wires that switch in opposite
directions load each other with about twice their mutual capacitance, so the CK latches carried
4.5 fF more switching load. Every ring link now has a grounded shield between its two wires, and
tools/core_caps.py prints each latch's pair and clock coupling beside the totals.

11. Supply current of the extracted core
========================================

The drawn core's wiring, about 40 fF on each latch output and on each clock, raised the supply
current at tt in /4.5 from 2.21 mA on the schematic to 2.81 mA, against the limit of 3 mA.

12. Device generator reusing a cell name
========================================

Magic's device generator gave one cell name to two different multi-finger pFETs (3 um by 8
fingers and 2 um by 4), so the second placed the first's geometry. The layout script names each
device cell after its type, width, length and finger count.

13. Phase steps at ss_cold with the extracted core
==================================================

With the extracted core, the RMS phase step at ss_cold in /3.5 read 2.5 to 6.3 ps over the ten
mismatch seeds (five over the 4 ps limit), where the same core without wiring gave 1.4 to 3.2
ps. The core's wiring, about 44 fF on each latch output, 39 fF on each clock and 33 fF on X,
slows every phase edge by about 200 ps at ss_cold (latch outputs 150 to 175 ps and X 130 to 185
ps from 20 to 80 %), and each device's mismatch moves its edge in proportion. Both the even and
odd pattern of CK against CKB and the per-latch part grew.

Five changes were tried, each with the phases bench at ss_cold over ten seeds, and the supply
current at tt in /4.5 from the power bench. The table gives the rising-edge step RMS.

.. list-table::
   :header-rows: 1

   * - Change
     - Step RMS (ps)
     - Seeds over 4 ps
     - Supply current (mA)
   * - none (as drawn)
     - 2.53 to 6.14
     - 5
     - 2.80
   * - clock drivers n 12, p 24
     - 3.35 to 6.16
     - 6
     - not run
   * - pass gates n 6, p 16
     - 1.22 to 7.14
     - 3
     - not run
   * - latch nMOS tail 16 and pair 8, pMOS tail 48 and pair 24
     - 1.28 to 5.70
     - 1
     - 3.56
   * - the same with clock drivers n 12, p 24
     - 0.86 to 3.61
     - 0
     - 3.81
   * - latch nMOS tail 16 and pair 8 only
     - 1.05 to 4.02
     - 1
     - 3.03

A latch strong enough to drive its wiring passes the supply limit of 3 mA, so the row stays
pending with the design as drawn.

Two more studies followed. In the first, the phases deck at ss_cold drove the core from ideal
clocks with 50 ps edges, while the input buffer stayed in the netlist so that every device kept
its mismatch draw. The even and odd pattern, which is the difference between the CK latches and
the CKB latches, stayed as large as before in the two worst seeds (4.9 and 3.4 ps), so it comes
from the latches and not from the input buffer. The rest of the step RMS fell by about a third
(worst 5.4 to 3.2 ps), because the real clock edges, slowed by 39 fF of wire and the gates of the latch tails on each
clock, let each latch's mismatch move its edge further.

In the second, the extracted netlist of the drawn core was changed before simulation, keeping
the device order and so the draws: the wire capacitance of the latch outputs, the clocks and X
was scaled, and the latch's nMOS pair and tail were doubled in width. The table gives the
results over the same ten seeds. The unchanged netlist reproduces 2.53 to 6.14 ps.

.. list-table::
   :header-rows: 1

   * - Latch outputs, clocks, X (fF)
     - nMOS pair and tail (um)
     - Step RMS at ss_cold (ps)
     - Seeds over 4 ps
     - Supply current (mA)
   * - 43.9, 38.8, 40.2 (as drawn)
     - 4, 8
     - 2.53 to 6.14
     - 5
     - 2.80
   * - 30, 28, 40.2
     - 4, 8
     - 1.91 to 4.91
     - 2
     - 2.66
   * - 20, 20, 20
     - 4, 8
     - 1.47 to 4.21
     - 1
     - not run
   * - 43.9, 38.8, 20
     - 4, 8
     - 2.55 to 6.41
     - 4
     - not run
   * - 43.9, 38.8, 40.2
     - 8, 16
     - 1.47 to 3.14
     - 0
     - 3.02
   * - 35, 29, 40.2
     - 8, 16
     - 1.63 to 2.79
     - 0
     - 2.90
   * - 30, 28, 40.2
     - 8, 16
     - 1.56 to 2.74 (ss_hot 1.03 to 3.21)
     - 0
     - 2.86

Less wiring alone does not meet the row, and X hardly matters. The stronger nMOS side meets it at
ss_cold and ss_hot, and needs about 9 fF less wire on each latch output and 10 fF less on each
clock to stay under 3 mA. The quadrant itself holds about 21 fF of each latch output's 44 fF, and
the links round the outside of the square the rest. The next step is a floorplan with the latch
rows turned towards the centre and the pass gates in a cell of their own, which should bring the
latch outputs near 35 fF and the clocks near 29 fF, and then the nMOS pair at 8 um and the tail at
16 um.

The core was then redrawn with fewer, wider fingers for the run time (failure 21). That floorplan
did not shorten the wiring (latch outputs 47.1 fF, clocks 39.6 fF), but the row improved all the
same: 2.00 to 4.51 ps at ss_cold over the ten seeds in /3.5 and /4.5, four of the twenty runs over
4 ps. The kit's nfet_01v8 model multiplies each finger's threshold shift by a factor that falls
with the finger's width, (0.035 x 7 / w + 0.965)(0.056 / (w l) + 0.999), about 1.29 for the old 2
um latch fingers and 1.12 for the new 4 um ones. Only the nfet model was read for this. The seeds
draw in device order, so they do not compare one to one with the old core, only their ranges do.

Six changes were tried on the redrawn core, each with the spur bench at ss_cold (ten seeds in
/3.5) and the power bench at tt. The sizes change but not the device order, so each seed draws
the same mismatch in every row of the table below.

.. list-table::
   :header-rows: 1

   * - Change
     - Step RMS at ss_cold (ps)
     - Seeds over 4 ps
     - Supply current (mA)
   * - none (fewer fingers only)
     - 2.00 to 4.51
     - 2
     - 2.88
   * - latch nMOS pair 8 and tail 16
     - 1.26 to 5.09
     - 1
     - 3.09
   * - the same with the pMOS tail at 16
     - not run
     - not run
     - not run
   * - latch nMOS pair 8 and tail 16, phase inverters p 24 and n 10.4
     - 0.75 to 4.20
     - 1
     - 2.98
   * - the same with the keeper nMOS at 1.6
     - not run
     - not run
     - 3.04
   * - phase inverters p 24 and n 10.4 only
     - 1.94 to 3.99
     - 0
     - 2.76
   * - the same with clock drivers p 16 and n 8
     - 1.88 to 3.75
     - 0
     - 2.83

The first row's seeds come from an earlier device order and compare only as a range. The third
change did not pass LVS: with the pMOS tail in two 8 um fingers, its strap joined the tail node
to the clock, and it was not drawn again. The phase inverters' gates load each latch output
about as much as its wiring, so narrower inverters speed the latch up and save current. The
stronger nMOS side then met the row at ss_hot and tt but held the stuck divider state (failure
22), and a keeper strong enough to break that state passed the supply limit. The last row is the
design now. Its ten seeds read 1.88 to 3.76 ps at ss_cold in both ratios, with a worst spur of
-47.0 dBc, and the noise floor at ss_cold rises from -146.9 to -145.8 dBc/Hz because X's edge is
slower. The trims of the gap links were then set again for the new latch outputs (failure 21),
which changed each latch output by up to 0.9 fF, and in the clean-clone run that followed seed 2
read 4.05 ps in /3.5 and 4.06 ps in /4.5 at ss_cold, so the row stays pending by one seed.

Before failure 22 was found, a second set of variants kept the nMOS pair at 8 um and changed the
pMOS tail (16 or 20 um) and the pass gates. With the pMOS tail at 16 um and the pass gates at n 6
and p 12, all ten seeds at ss_cold read 0.69 to 3.62 ps in both ratios at 2.96 mA, with the noise
floor at -145.40 dBc/Hz. Studies on fixed draws, made by changing widths in copies of the run
folders, found the largest single step of the worst seeds in one phase's pass gate, and pass
gates half as wide again lowered those seeds by 8 to 14 %. These variants hold the stronger nMOS
side and were not carried over to the present sizing.

The compact core closes this failure. With about 24.5 fF on each latch output and clock, the
latch's nMOS pair at 8 um on a 12 um tail and the stronger keeper of failure 24, the ten seeds at
ss_cold read 0.96 to 2.82 ps in both ratios (spur bench on commit 0b2508b, made while designing),
against 1.88 to 3.76 ps before, and the supply current at tt falls from 2.83 to 2.65 mA.
A study on a lumped schematic of inbuf and the core (decks not kept in the project), with each
block's mismatch removed in turn
(its devices' mult raised, which scales only the kit's mismatch term), put the worst seeds'
remaining steps mostly in the receiver's input nMOS: without their mismatch the worst of ten
seeds at ss_cold fell from 3.76 to 2.49 ps, without the latches' to 2.64 ps and without the pass
gates', taps' and output buffer's to 3.30 ps. Their error is an even and odd pattern, CK against
CKB. A receiver 1.5 times as wide took the worst seed to 3.35 ps for 0.1 mA more, and was not
taken, because the extracted core already meets the 3.5 ps design target with margin.

14. Count bench placing a change by the wrong clock
===================================================

The count post script found the edge s that first samples a mode change among OUT's edges,
while the mode pins are sampled on OUTT. The drawn core's OUTT lags OUT by 113 ps at ff_cold to
184 ps at ss_cold, so the /4.5 to /3.5 change, placed 150 ps before an OUTT edge, fell after the
OUT edge of the same number. At ss_hot the macro took the change on that OUTT edge, exactly as
defined, and the script, counting from the next edge, read 149 wrong periods. The script now
moves each change by OUTT's measured lag behind OUT before placing it, and unit tests cover
OUTT leading and lagging OUT by 200 ps.

15. Noise floor estimated on guessed wiring
===========================================

The noise bench built its path from the leaf schematics of the latch, multiplexer and output
buffer, with 5 fF guessed for each of P0 and X. The drawn core puts 20.5 fF on P0 and 40.2 fF on
X (extracted, tt), so the slew at X was about twice too fast and the floor read -149.5 dBc/Hz at
ss_cold. The bench now holds each stage at its threshold inside a copy of the core, which under
sign-off is the extracted layout, and takes the slews from the same core dividing by 4. The
floor reads -151.3 dBc/Hz at tt and -146.7 dBc/Hz at ss_cold in single runs of the noise bench
(`signoff sim` at each corner on commit 566a592), against the limit of -145 dBc/Hz. The margin
at ss_cold is 1.7 dB, and the large X is the place to win it back.

16. Test logic failing good windows near a mode change
======================================================

The first test logic watched the decoded mode from three OUTT edges after the reset release
and cleared TPASS on any change. The logic bench's cases with TEST rising 8 to 16 ns before a
decoded mode change read the new mode's exact count with TPASS low, although the window, which
opens 8 Q0 cycles after the synchronised TEST edge, held only periods of the new ratio. The watch
now starts three OUTT edges before the first counted edge and runs until TDONE, and the mode
changes are registered before the compare, which keeps the setup slack at 0.338 ns. A sweep of
TEST from 20 to 44 ns before each change, and windows with short excursions of /4.5 and /3.5
inside /4 whose count stays exactly 504, were added to the bench, so that a watch reaching too
early or too late, or missing, fails it.

17. Test window crossing with unequal edges
===========================================

The first test logic sent the window as one gate, whose rising edge opened the count in the OUTT
domain and whose falling edge closed it, through one shared synchroniser. The routed delays of
the gate's two edges to the first synchroniser stage differ by 100 ps at the slow corner and
39 ps at the fast one, so an OUTT edge landing between them was counted at neither end. The
logic bench's sweep of the Q0 to OUTT phase with those delays read one count low in 327 of its
1148 cases, and in /4, where the ring holds still, a part in that band would fail every window.
Start and stop now cross as two identical rising strobes, each four Q0 cycles long, and the OUTT
domain takes the first rise as the opening and the second as the close. The sweep then reads the
exact count everywhere except at the synchroniser's sampling instant itself, where an edge with
0.6 ps of jitter falls on either side at each end (20 listed cases, 40 failed checks). No single
crossing can resolve its two ends alike for an OUTT edge inside its aperture, so each end is now
launched twice, from Q0 falling and from the next Q0 rise, through two synchronisers with a count
each. The launches reach their first stages about 1.8 ns apart, and OUTT edges are at least
3.5 ns apart, so at least one count is exact, and the result takes it. The bench then read 0
failures in 1953 cases, 25 of them taken from the late launch.

18. Noise bench stopped at ff_cold
==================================

In the clean-clone run of cd5a42c the noise bench at ff_cold ran its whole 10 minutes and was
stopped, and after start points (.nodeset) and shorter sweeps it still passed a 30-minute limit
in the next clean-clone run. The cause was the threshold search. Each stage's threshold was
found by DC sweeps of its input, and at -20 C Newton failed to converge from the previous point
at about half the points of every sweep, whatever the start points, iteration limits or gmin,
so each of those points fell back to gmin stepping. At 27 C the same sweep ran without it. Each
stage's output is now fed back onto its input through a voltage-controlled source of gain 1,
so one operating point settles all three stages at their thresholds, and the loops are then
opened (gain 0) for the biased operating point and the noise analyses. Stage 1's threshold at
ff_cold agreed with its sweep to 0.02 mV (the other stages were not compared), and the bench took
2.3 minutes at ff_cold (-155.7 dBc/Hz) and 1.6 at tt (-151.3 dBc/Hz, as before) under
`signoff sim`, and 1.9 minutes at most in the clean-clone run of c696ca2.

19. Test logic flow stuck in detailed routing
=============================================

After the TDONE register was added to the two-launch test logic (89 flip-flops), the stock flow
at 40 % core utilisation left six violations in the detailed router's stubborn-tile iterations
and did not finish within the flow bench's 15-minute limit, where the same flow had routed the
logic one register smaller in about 80 s. Which tiles failed and why was not looked into. The
die is sized from the utilisation, and at 35 % (104.4 um square) the flow routes in about 80 s
with no violation. A trial at 40 % with a placement density of 0.5 routed as well. The
utilisation is now 35 %.

20. Count runs stopped by a limit cut by mistake
================================================

The clean-clone run of 406e28f stopped count at 1.0 GHz at every corner after 10 minutes, so
edge_count, defined_change, min_pulse and function_tt had no figure there and CI failed. When
the noise bench's limit was set back from 30 to 10 minutes, one substitution changed every
"minutes = 30" in signoff/awarot.toml, and count's was one of them. Count at 1.0 GHz takes up to
about 15 minutes. Its limit is 30 minutes again (c696ca2), and the next clean-clone run passed.

21. Taller fingers crossing the fixed routing
=============================================

The core was redrawn with fewer, taller fingers of the same total widths, so that the extracted
core holds 169 transistors instead of 330 and every whole-macro run loads fewer devices. Each
quadrant became about 19 um wide and 55 um tall. The lanes of the incoming links and the supply
rings had been placed from the row width in both directions, so they crossed the latch rows and
shorted CK to both supplies in LVS. They are now placed above the rows, from the rows' height.
With three fingers, the gate via of each phase inverter came 0.16 um from the storage trunk's via
on metal3, so one plate now covers both. The longer column links raise each latch output from
43.9 to 47.1 fF and each clock from 38.8 to 39.6 fF, X falls from 40.2 to 37.4 fF, and the
supply current at tt rises from 2.83 to 2.88 mA.

22. Stronger latch nMOS side holding the stuck divider state
============================================================

With the latch's nMOS pair at 8 um and tail at 16 um, the own row startup_stuck_divider failed
at every corner: started with every latch's outputs equal, the divider stayed stuck for all 16
judged periods. In the transparent phase the pair copies equal inputs to equal outputs, and only
the keeper can pull them apart in the hold phase. With twice the pair's drain on each output and
the keeper's nMOS at a tenth of the pair instead of a fifth, the keeper no longer did within the
hold phase. A keeper nMOS of 1.6 um resolved the state at every corner but raised the supply
current at tt to 3.04 mA, over the limit. The pair and tail are 4 and 8 um again, and the phase
steps at ss_cold are brought down by narrower phase inverters and stronger clock drivers instead
(failure 13).

23. Stuck divider state held at ss_hot by the redrawn core
==========================================================

The clean-clone run of 4e05e76 failed the own row startup_stuck_divider at ss_hot: started with
every divider latch's outputs equal, the divider stayed stuck for all 16 judged periods at 1.6
GHz, while tt, ss_cold and ff_cold resolved. The same run at ss_hot on the core drawn with fewer
fingers but with the old sizes fails the same way, and the core drawn before it passed at every
corner, so the cause is the layout and not the resizing. Which difference of the layout matters was
not found. With nominal devices only the wiring can make a latch's two outputs differ, so one
explanation, not checked, is that the keeper of the redrawn core finds too little imbalance to
regenerate within one hold phase at ss_hot, and the equal state goes round the ring. The row stands in signoff/pending. A keeper that resolves the state from the wiring's
own imbalance, or a deliberate, small imbalance between the keeper's two sides, has not been
tried yet.


The latch of the compact core closes this failure (failure 24). Its keeper (pMOS 3, nMOS 1.2 um,
always on) pulls an equal pair's common mode far enough within each hold phase that the ring's
common mode settles near the switching point within about two input periods, where the pairs
split. With the compact core the escape bench leaves both static classes at ss_hot within 0.75
output periods with nominal devices, so which difference of the old layout mattered was not
pursued.

24. Keeper clocked into the hold phase unable to leave the equal state
=======================================================================

The first latch tried for the compact core gave the cross-coupled keeper its own tails, an nMOS
on the opposite clock and a pMOS on the latch's own clock, so that it acts only in the hold phase
and never fights the input pairs. Started in the static class 1111 at ss_hot and 1.6 GHz, on the
schematic with 25 fF lumped on each latch output, clock and X, it stayed stuck for the whole 20 ns
run with keepers of n 1 and p 2 um on tails of 2 and 4 um (stuck at tt as well), n 2 and p 4 on
tails of 4 and 8, n 2 and p 8 on 4 and 16, and n 4 and p 4 on 8 and 8. Only n 4 and p 8 on tails
of 8 and 16 left, after 3.3 ns, and a keeper that size loads every latch output about as much as
the next latch's input pair. In the track phase the input pairs drive an equal pair to the rail
with nothing opposing them, so the hold phase starts at the rail, and a hold-only keeper must
first pull the common mode from there to its trip point before it has any gain. The always-on
keeper instead holds an equal pair off the rail while it tracks. The latch keeps the always-on
keeper at pMOS 3 and nMOS 1.2 um (pMOS 2 and nMOS 0.8 before), which leaves every class at every
corner within 2.4 ns on the lumped schematic.

25. Core devices tied to VSS through the substrate only
=======================================================

A step of the compact core's drawing left four devices whose VSS terminals reached the rail only
through the substrate. ``signoff extract`` on its own wrote the extracted netlist and accepted the
match, and only the LVS check of ``signoff run signoff/core.toml`` failed it. The straps were
drawn to the rail, and every layout change is now checked with the whole core configuration, not
with the extraction alone. The kit's device generator also takes the odd columns' metal1 as
viasrc and the even columns' as viadrn, which the script's coverage table now follows.
