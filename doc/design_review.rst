.. ---------------------------------------------------------------------------
.. design_review.rst   failing cases found in the plan, and fixes
.. ---------------------------------------------------------------------------

=============
Design Review
=============

1. Method
=========

The plan was read against the specification by reviewers who took no part in writing it. Each
case below was worked by hand, with delays taken from the kit's Liberty tables, before any
circuit existed. A second reading of the plan later added the cases R1 to R3. Every accepted
case changed the plan, and no limit was eased. R1 was also simulated once the ring existed (the
ring8 repair bench, and startup from R4 and R5 in /4), and the fix holds there. DR7, R2 and R3
concern the test logic, whose Icarus testbenches and OpenROAD flow cover them.

2. Cases
========

The table gives each failing case, its severity, the fix taken and the bench or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 6 36 30 22

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - high
     - Retimers built from kit flip-flops and clocked by Q(k+5) change S(k) about 3.6 T_in after
       P(k) rises at ss_hot, 1.6 GHz, /3.5. That is after P(k-1) rises, so two phases drive X.
       Clocking from Q(k+4) instead turns S(k-1) on while P(k) is high at 1.0 GHz.
     - Own retimer flip-flop and select driver, clocked by Q(k+5). The delay tau from the phase
       edge to the select must stay between 0.1 and 0.45 ns at every corner.
     - count at every corner and both input frequencies (period_errors); count prints
       select_margin_ps
   * - DR2
     - high
     - With OUTT taken one inversion after X, the ring shifts on the falling edge of the selected
       phase, 2 T_in late, and /3.5 loses an edge every period.
     - OUTT is two inversions after X, in phase with OUT. ring8 and modectl act on its rising
       edge.
     - count in /3.5 and /4.5 (period_errors)
   * - DR3
     - med
     - Kit set/reset flip-flops in the ring settle about 1.18 ns after the phase edge at ss_cold,
       1.6 GHz, /3.5, which is the moment retimer k-1 samples. The slack is zero.
     - Plain D flip-flops with the next-state logic and the repair on the D side. The ring must
       settle by 2 T_in + t_tap - t_setup, with a budget of 0.9 ns at ss.
     - count at ss_cold, 1.6 GHz; count prints ring_margin_ps
   * - DR4
     - high
     - A supply ramp can leave the ring all-zero, all-one, or with a phase and its complement
       selected. X then stands still, OUTT never toggles, and any repair clocked by OUTT never
       acts.
     - A watchdog in the Q0 domain loads R0 when no OUTT edge has come for two Q0 periods. A
       one-hot check taken on the falling edge of OUTT loads R0 on the next rising edge.
     - startup, all six locked starts, every corner
   * - DR5
     - high
     - startup counted wrong periods that it found. A dead output has none, so the row read 0.
     - bad_periods is the expected number of periods in the judged window minus the correct ones
       found. A start whose .ic did not take fails.
     - startup; the unit tests of the measurement on a flat waveform
   * - DR6
     - med
     - UP falls and DN rises together 90 to 210 ps before an OUTT edge. Separate synchronisers
       can take DN on one edge and UP on the next, so one period runs /4 between /4.5 and /3.5.
     - One sampling rank for DIV4, UP and DN, and a new code is taken only when two samples in a
       row agree.
     - count, whose /4.5 to /3.5 change lies 150 ps before an OUTT edge
   * - DR7
     - med
     - A TEST edge during a mode change, or soon after start, counts a mixed window. Q0 and OUTT
       edges coincide within tens of picoseconds in /4, so the window gate is a real crossing.
     - The window opens 8 Q0 cycles after a synchronised TEST edge, and the expected count
       follows the decoded mode. The start and stop strobes cross into the OUTT domain through
       matched synchronisers, and timing treats Q0 and OUTT as asynchronous.
     - logic bench (test_bench): TEST 4 to 44 ns before, at and after a decoded mode change in
       each direction, a mode change inside a window, modes back to back; the flow's clock groups
   * - DR8
     - high
     - Budgets of 1.8 ps per phase and 2 ps of CK/CKB skew give a 3.2 ps RMS step, and about one
       seed in six then misses the 4 ps row, so ten seeds all pass only 15 % of the time.
     - Design target of 2.0 ps RMS step at the worst corner, from a phase timing sigma of 1.2 ps
       and a CK/CKB skew of 1.0 ps.
     - spur (step_rms_ps and worst_dbc), ten seeds at every corner
   * - DR9
     - med
     - About 100 whole-macro transients of about 1100 devices with full start-up and eight
       rotation cycles take about 94 minutes on 8 cores.
     - The spur and power runs start from .ic values and run 8 settling periods and 2 rotation
       cycles. count starts from .ic. Each bench has a fixed simulated length.
     - the CI log, which prints its wall time
   * - DR10
     - low
     - The block current budgets added up to 2.6 mA while the total said 2.5 mA.
     - Total budget 2.6 mA, leaving 0.4 mA to the limit.
     - power
   * - R1
     - high
     - Power-up in /4 leaves R4 and R5 set. OUT still runs at 4 T_in, the watchdog stays quiet,
       and a repair that waits for a shift never acts in /4. A later change to /4.5 then gives a
       5.5 to 6 T_in period.
     - The one-hot check loads R0 on the next OUTT rising edge whatever SHIFT is. startup counts a
       period whose ring is not one-hot as bad.
     - own row startup_adjacent_hold (start 6, R4 and R5 in /4, both input frequencies, every
       corner); the ring8 repair bench at four corners with a stand-in multiplexer
   * - R2
     - high
     - TEST gates the test clocks, so the TEST synchroniser keeps its 1 after TEST falls. A second
       TEST edge starts no window, and TDONE and TPASS still show the earlier mode's pass.
     - TEST low resets all test logic asynchronously, with a synchronised release, and TEST must
       stay high until the result is read. The logic bench includes the clock gates and runs the
       modes back to back.
     - logic bench (test_bench): modes back to back with TEST low between them, TEST low in mid
       window and for 2 ns; the reset test (test_reset) for unknown outputs
   * - R3
     - high
     - Separate start and stop synchronisers with unequal delays can catch start and stop on
       different OUTT phases, so a good macro counts 505 in /4 at some ring positions.
     - Start and stop of the window pass one synchroniser as identical rising strobes. No
       launch phase keeps every OUTT edge out of the first stage's aperture at every corner, so
       each end is launched twice, from Q0 falling and from the next Q0 rise, through two
       synchronisers with a count each, and the result takes the count that is exact.
     - logic bench (test_bench, test_modes): the crossing sweep of the Q0 to OUTT phase with
       the routed delays of both launches at the slow and fast corners (1796 cases), eight ring
       start phases and three OUTT lags in every mode; the flow's timing (test_setup_slack,
       test_hold_slack); the gate-level sweep with the SDF (outside CI, doc/logic_bench.md)

3. Review of the Run Budget, the Layout and the Faults
======================================================

The run budget, the drawn core and the planted faults were added to the plan after the first
cut, and were read again the same way, by arithmetic and with the first cut's measured figures.
The table gives each case and what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 6 36 30 22

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - B1
     - high
     - A planted retimer slip that clocks retimer k from Q(k+4) makes each select 0.5 T_in
       early. An early select only pulls X low before its phase falls, so it moves a falling
       edge and never a period. No row catches it.
     - The planted circuit slip is a late select, retimer k clocked from its own tap Q(k),
       which turns a /4.5 period into 4 T_in.
     - own row rotation_periods, and the fault late_select run against it at every corner
   * - B2
     - high
     - The first cut's run took 104 minutes on 8 cores and about 190 on another machine of the
       same kind, where one count run passed its 60-minute limit. Own logic cells alone cut the
       transistor count to only 0.7 to 0.8 of 1292.
     - Own compact logic and retimer cells, KLU in every transient deck, spur and power runs of
       3 settling periods and one cycle, startup judged from the 10th period, and a last count
       segment of 12 periods. Faults aim at rows of at most 10 CPU minutes.
     - the CI log, which prints wall and CPU minutes
   * - B3
     - high
     - Latches in one row 0-1-2-3 give the inverted return link three pitches of wire, so P3 and
       P7 arrive 1.5 to 3 ps late, which a check of the P(k) capacitances alone cannot see.
     - The latches sit in a 2x2 square whose sides are the four ring links, CK latches on one
       diagonal and CKB latches on the other, with dummies all round. The capacitance listing
       covers the latch outputs, CK and CKB as well as P(k) and Q(k).
     - signoff/core.toml and the extracted capacitance table
   * - B4
     - high
     - A 20 um slip on one phase wire moves the worst step by about 0.1 ps among ten seeds, and
       phase_steps costs about 90 CPU minutes to rerun.
     - The layout slip is caught by the core's own row on the spread of the phase-net
       capacitances.
     - the fault long_phase_wire against core.toml's phase_cap_spread row
   * - B5
     - med
     - Two rotation cycles agreeing to 0.1 dB is the wrong test of one-cycle spur runs, because
       the solver's step noise differs between cycles.
     - A tt run with two cycles must show each of the eight rising and falling edge positions
       agreeing between the cycles to 0.05 ps.
     - make cycles (tools/cycle_agreement.py)
   * - B6
     - low
     - A flip-flop with only a clear cannot load R0, so the watchdog's load gives the dead
       all-zero state.
     - Bit 0 of the ring is stored inverted in the same flip-flop with a clear.
     - startup from all-zero and from the supply ramps

4. Review of the First Cut
==========================

The first cut's netlists, a clean-clone sign-off run and its waveforms were read as a designer
would read them.

.. list-table::
   :header-rows: 1
   :widths: 6 6 36 30 22

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - C1
     - high
     - The spur figure took the rising edges of OUT only. The falling edges' position errors were
       2.3 to 2.9 times the rising ones, because every phase fell on the latch's cross-coupled
       pMOS pulling up against the tail, and the square wave rebuilt from both edges gave
       -43.7 dBc at ss_cold where -48.8 dBc was printed.
     - The spur figure is taken from the square wave rebuilt from all edges of OUT. The divider
       latch drives both of its outputs on every transparent phase.
     - spur and spur_typical_stretch rows; the unit test with errors on the falling edges only
   * - C2
     - high
     - The same commit took 104 and 191 minutes on two 8-core machines of one kind.
     - The run budget (B2).
     - the CI log, which prints wall and CPU minutes
   * - C3
     - med
     - The leaf schematics were written by scripts from device lists, with a hidden size
       override, so an edit in xschem was lost at the next run.
     - The .sch files are the sources, each size's reason beside its device, and the writers
       are removed.
     - reading the schematics
   * - C4
     - low
     - A newcomer's first command, count at tt, took over 20 minutes.
     - make demo, one rotation run at tt that prints period, spurs, steps and current.
     - README

5. Review of the Two-Launch Test Crossing
=========================================

The test logic's crossing was changed after the first cut, so that each end of the window is
launched twice, from Q0 falling and from the next Q0 rise, with a count for each launch and the
result taken from the exact one. One reviewer who had no part in the change read the
requirements, the plan's test-mode section, rtl/testmode.sv and doc/testmode.rst, worked the
cases by arithmetic, and ran a small Icarus testbench of its own on a copy of the RTL with ideal
clocks and the routed strobe delays. It did not run the project's benches or the gate-level
netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 6 36 30 22

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - T1
     - med
     - In /4, the early strobe reaches its first stage 1 ps before an OUTT edge at the opening
       and 1 ps after one at the close, and the macro drops one edge 1 us into the window. The
       late count reads the true 503, the early one 504, and TPASS is high. An added edge
       cancels the same way, and /4.5 and /3.5 behave alike.
     - None. The escape needs a single one-off error in a part whose phase lies within one
       launch's aperture (a few ps of the 4 ns Q0 period) with the split in the cancelling
       direction, and the single-launch crossing of the plan has the same property. A third
       launch from Q2 with a two-of-three vote would close it, and was not built.
     - listed in doc/testmode.rst section 4 and in the limits of doc/logic_bench.md; no bench
       case
   * - T2
     - low
     - An OUTT edge dropped within the span that only one launch covers at either end of the
       window passes. The span is the launches' spacing at the first stages (1.83 ns slow,
       1.88 ns fast, with the present routing), not 2 T_in.
     - None, for the reason of T1. The documents give the spacing.
     - doc/testmode.rst section 4; no bench case
   * - T3
     - low
     - Where the early launch is in its hazard, TCNT, TPASS and TDONE changed on the same OUTT
       edge (TCNT from 505 to 504, TPASS from 0 to 1), so a tester taking them on TDONE's
       rising edge could read the old values.
     - TDONE rises one OUTT edge after TPASS and TCNT are taken.
     - logic bench (test_bench), which checks TDONE, TPASS and TCNT 510 and 530 Q0 cycles after
       TEST rises

The crossing's separation (no OUTT edge can meet both launches' apertures, because the nearest
other OUTT edge is at least 1.66 ns away), the later captures of the late launch, the mode watch's
reach at both ends of the window, the reset and restart, the overflow hold at 1023 and the
illegal mode code were found sound.

6. Review of the Drawn Core and the Changed Plan
================================================

The macro with its first drawn core was read again as a whole, from its netlists, waveforms, the
layout plot and a clean-clone run (D1 to D3). The plan was then changed and that change was read
by a reviewer with no part in it (E1 to E5). The table gives each case, the fix and what covers
it now. The figures of the fixes come from the runs named in the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 6 36 30 22

   * - ID
     - Sev.
     - Failing case
     - Fix
     - Covered by
   * - D1
     - high
     - Started with every latch's outputs equal, the first drawn core at ss_hot and 1.6 GHz
       stayed in that state with nominal devices and with every mismatch seed. Each clocked
       inverter is the inverse of the one before, and the keeper (p 2, n 0.8) only wobbled the
       equal pairs. The plan's start-up argument held for single-rail latches only.
     - A stronger keeper, always on (p 3, n 1.2). It holds an equal pair off the rail while it
       tracks, so the ring's common mode reaches the switching point within about two input
       periods and the pairs split. A keeper clocked into the hold phase was tried first and
       could not leave the state (design failure 24).
     - own rows escape_classes (every class, every corner) and escape_mismatch (both static
       classes at ss_hot, ten seeds); startup_stuck_divider
   * - D2
     - high
     - The first drawn core carried 45.8 fF on each latch output, 38.4 fF on each clock and
       about 37 fF on X in 12,565 um2, which left the phase steps, the supply current and the
       noise floor at their limits and no current for the keeper that D1 needs.
     - The compact core of 6,153 um2 in square mirrored quadrants, with 24.2 to 24.7 fF on
       each latch output, 24.7 fF on each clock and 24.9 fF on X, and a latch nMOS pair of 8 um
       on a 12 um tail.
     - the core's capacitance table and phase_cap_spread; phase_steps, supply_current and
       noise_floor at every corner
   * - D3
     - med
     - The gating margins were thin: phase steps -1.5 %, supply current 5.6 %, noise floor
       0.8 dB.
     - Design targets, read against each run: phase step at most 3.5 ps, supply current at most
       2.85 mA at tt, floor at most -146.5 dBc/Hz at ss_cold.
     - the same rows, read in the README against the targets
   * - E1
     - high
     - Two of the five off-cycle classes keep a 4 T_in output, so an escape judged from OUT
       reads at once. There are two static patterns, not one.
     - The escape bench judges the latch pairs at each hold end, and starts one member of each
       of the five classes.
     - escape bench; escape_classes
   * - E2
     - high
     - With symmetric devices an equal pair is an exact fixed point of any latch, so escape at
       nominal devices rests on accidents of the layout. Regeneration within T_in/2 named no
       starting imbalance.
     - Every start sets each Dk 0.1 mV above DkB. The split washes out within the first half
       period, because the pairs start at the rails where a clocked inverter has no gain, and the
       escape then grows from the circuit's own imbalance. The plan's per-hold criterion (t_cm
       plus 8 tau within T_in/2 at ss_hot) is not met: within one hold phase at ss_hot the
       keeper moves an equal low pair's common mode from 0.25 to only 0.68 V. The escape takes
       two to three hold phases instead, and is measured, not argued (datasheet, section 7).
     - escape_classes and escape_mismatch; tools/escape_growth.py on the escape runs
   * - E3
     - high
     - Halving the wiring saves only about 0.2 mA, and the stronger nMOS side and keeper add
       about 0.3 mA, so a 2.6 mA target cannot hold.
     - Target 2.85 mA, and a ledger of the supply current by block.
     - supply_current; make ledger (sweeps/ledger.toml), recorded in the datasheet
   * - E4
     - med
     - The escape bench and more core devices take the run past 45 minutes.
     - The extracted core holds 195 devices, the escape runs cost about 4 CPU minutes, and the
       rotation runs stop about one period after their last judged edge instead of two.
     - .ci/run's printed wall and CPU minutes; side-by-side runs against the previous core
       (README, section 3)
   * - E5
     - med
     - Square quadrants alone do not make the links equal, and totals matched within 0.1 % can
       hide 4.5 fF of opposite-switching load.
     - Latch pins on the quadrant's diagonal, so every link is one drawing turned by 90 degrees,
       with the same crossover, and no trim plates. The one crossing that only links 0-1 and 2-3
       make runs over metal2, and the wrap's extra swap dips to metal2. The links' mutual
       capacitances lie within 0.66 % of each other.
     - the core's capacitance table (tools/core_caps.py); phase_steps_nominal and
       fall_steps_nominal
   * - F1
     - low
     - Datasheet: OUT's start-up periods unstated, falling edges said to match the rising, stale
       slack table.
     - OUT valid from the 10th period; phase_steps names its edge; one named flow run.
     - datasheet sections 2, 5 to 7, 9

The latch's topology is unchanged, so the selection windows, the ring's settling and the
watchdog's timing rest on the same arguments as before. The count bench prints the select margin
and the ring's settling margin at every corner, and both were read again with the compact core.

7. Found Sound
==============

The selection windows of the plan hold in both directions. The spur arithmetic reproduces: a
4 ps RMS step gives a worst spur of about -48 dBc for the median seed and -42 dBc at the 99th
percentile. 2016 input cycles hold a whole number of rotation cycles in every mode, so the
counts 504, 576 and 448 do not depend on where the window starts.
