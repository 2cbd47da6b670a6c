.. ---------------------------------------------------------------------------
.. testmode.rst       production test logic, datasheet
.. ---------------------------------------------------------------------------

=================
Test Mode Logic
=================

1. Design
=========

The test logic counts the rising edges of OUTT over a window of 504 Q0 cycles (2016 input
cycles) and compares the count with the exact result for the decoded mode. It is synthesisable
SystemVerilog (rtl/testmode.sv, module testmode) with two clock domains. The Q0 domain times the
window, and the OUTT domain counts, compares and holds the result. Both domains are built from
flip-flops with an asynchronous clear, 89 in all.

2. Ports
========

The module has the ports below.

.. list-table::
   :header-rows: 1
   :widths: 12 8 60

   * - Port
     - Dir
     - Description
   * - test
     - in
     - TEST pin, asynchronous. High runs one window and holds the result. Low clears all test logic.
   * - q0
     - in
     - divide-by-4 phase Q0, times the window
   * - outt
     - in
     - OUTT, in phase with OUT. Its rising edges are counted.
   * - mode0
     - in
     - decoded mode bit of modectl, high in /4.5
   * - mode1
     - in
     - decoded mode bit of modectl, high in /3.5. Both low is /4.
   * - tcnt[9:0]
     - out
     - count of OUTT rising edges in the window, held at 1023 on overflow
   * - tpass
     - out
     - count equal to the expected one, with the mode unchanged and legal
   * - tdone
     - out
     - window finished and result valid, held until TEST falls

3. Operation
============

TEST low clears both domains at once. When TEST rises, each domain releases its own clear through
a two-stage synchroniser on its own clock. The window opens on the falling edge of Q0 that follows
the eighth rising edge after the Q0 release, and closes 504 Q0 cycles later. Each end is sent to
the OUTT domain as a rising strobe, launched twice half a Q0 period apart (section 4). The OUTT
domain keeps one count for each launch, from its opening strobe to its closing one. On the edge
after both counts have closed, it compares each with the expected count, and on the next edge it
takes TPASS and TCNT. TDONE rises one edge later, so that both are settled when it rises. TPASS
is high when either count is exact, and TCNT shows the exact count, or the early launch's count
where neither is. All three hold until TEST falls. TDONE rises about 520 Q0 cycles after TEST
rises (519.3 in /4, 519.4 in /3.5 and 520.6 in /4.5 in an RTL simulation). TEST must stay high
until the result is read, and a new window needs TEST low and high again.

The expected count follows the synchronised mode bits as the table shows. The code with both
bits high is not a legal decode and never passes.

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 16

   * - mode1
     - mode0
     - Ratio
     - Expected count
   * - 0
     - 0
     - /4
     - 504
   * - 0
     - 1
     - /4.5
     - 448
   * - 1
     - 0
     - /3.5
     - 576

2016 input cycles are a whole number of rotation cycles in every mode, so the counts are exact
wherever the window starts. A count that reaches 1023 holds there, so that an overflow never
wraps onto a good count.

4. Clock Crossing
=================

Start and stop cross into the OUTT domain as identical rising strobes. The Q0 domain decodes the
window gate from its timer and makes a strobe four Q0 cycles long (16 ns) at each edge of the
gate. The early launch sends it from a register on the falling edge of Q0, and the late launch
sends the early strobe again from a register on the next rising edge of Q0, 2 T_in later. In the
OUTT domain each launch passes its own two-flop synchroniser (strobe_sync and late_sync), and a
third stage finds its rising edges. The first rising edge starts that launch's count and the
second stops it. A strobe spans more than three periods of the slowest OUTT (4.5 ns), so each
one is sampled high at least three times.

Both ends of one launch take the same rising edge through the same flip-flops and wires, and
because the window is a whole number of rotation cycles, both meet OUTT at the same position. A
launch's count is therefore exact at every phase of Q0 against OUTT, except where an OUTT edge
falls within its first stage's aperture as the strobe arrives. There start and stop resolve
independently, and the count can read one high or low (503 or 505 in /4). In /4 the ring holds
its position, so a part at that point would meet the hazard in every window. The two launches
reach their first stages 1.83 ns (slow) and 1.88 ns (fast) apart, while OUTT edges are at least
3.5 T_in (3.5 ns at 1.0 GHz) apart, so no OUTT edge can meet both, and at least one count is
exact. The result takes that one.

The result is taken from either count, so an edge dropped or added by the macro in the span
that only one launch covers at either end of the window (the launches' spacing, 1.83 ns slow and
1.88 ns fast) would not fail the test. Every edge in the rest of the window counts in both, but
in a part whose phase lies within one launch's aperture, that launch's count can be one off in
the direction that cancels a single dropped or added edge, and the window then passes. The
single-launch crossing has the same property. A third launch from another Q phase with a
two-of-three vote would close both cases, and was not built.

The mode bits come from modectl's register on OUTT and pass their own two-flop synchroniser, so
no path from them is timed. The routed delays of the crossing, late with the 5 % derate, are
given below for the sweep of the Q0 to OUTT phase. The early values are about 10 % shorter. Q0
and OUTT reach the pins with a 0.3 ns transition.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14

   * - Delay (ns), late
     - slow
     - fast
   * - Q0 falling at the pin to the early strobe rising at strobe_sync[0]
     - 1.5951
     - 0.6171
   * - Q0 falling at the pin to the early strobe falling at strobe_sync[0]
     - 1.4901
     - 0.5726
   * - Q0 rising at the pin to the late strobe rising at late_sync[0]
     - 1.4277
     - 0.5019
   * - Q0 rising at the pin to the late strobe falling at late_sync[0]
     - 1.5264
     - 0.5262
   * - OUTT rising at the pin to the clock of strobe_sync[0]
     - 0.8634
     - 0.3425
   * - OUTT rising at the pin to the clock of late_sync[0]
     - 0.8667
     - 0.3442

5. Mode Changes
===============

The expected count follows the synchronised mode, so a window must hold periods of one ratio to
pass. A decoded change taken on OUTT edge n first alters the period that ends on edge n, because
the decoded mode changes two OUTT periods ahead of the ratio and the synchroniser reports it on
the third edge. The count trails the opening strobe by three OUTT edges (two synchroniser stages
and the edge stage), so a change taken two edges before the first counted one already mixes the
window.

The mode watch registers every change of the synchronised mode and clears TPASS for each change
taken from four OUTT edges before the first counted edge until TDONE, whatever the count. TCNT
still shows the count. The watch starts two edges earlier than the count needs, one edge because
the mode bits can reach the first rank an edge early through the clock tree and one to spare. A
change taken before the watch starts has altered every period of the window, so the window counts
the new mode exactly and passes. A change after TDONE leaves the result unchanged.

The table gives the watch's reach on the RTL testbench, where a decoded change was swept through
the window's opening in 2 ns steps (section 4 of the logic bench document).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Change
     - Last TEST lead that passes (ns)
     - First TEST lead that fails (ns)
   * - /4.5 to /3.5
     - 22
     - 24
   * - /4 to /4.5
     - 24
     - 26
   * - /3.5 to /4
     - 26
     - 28

The TEST lead is the time from TEST rising to the decoded change, and every longer lead up to
44 ns fails as well. At each lead that fails, some window start that the testbench accepts lies
before the first period of the new ratio, so the testbench does not require a pass there.

6. Stopped OUTT
===============

Every result register is clocked by OUTT, so TDONE never rises if OUTT stops before the window
closes, and TPASS stays low. A tester must apply its own time limit and treat TDONE still low
530 Q0 cycles after TEST rises (2.12 us at the 1.0 GHz input) as a fail. A timer in the Q0 domain
could set TDONE in this case, but a stopped input clock stops Q0 as well, so the tester's limit is
needed in any case, and the timer was not added.

7. Implementation
=================

The logic goes through the stock OpenROAD flow (ORFS) on sky130hd by one script, flow/run.sh
(`make flow`), with its settings in flow/config.mk and its constraints in flow/constraint.sdc.
Q0 is a 4.0 ns clock and OUTT a 3.5 ns clock (the 1.0 GHz input), in asynchronous clock groups.
The flow repairs the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
together, which bound the macro's corners. The script then times the routed design with its
extracted wiring at each corner, with a 5 % derate on every delay (early 0.95, late 1.05), and
prints the worst setup and hold slack and the routing violations (detailed-router DRC markers
plus antenna violations). The flow's `make lvs` is not used.

The table gives the results of one run on commit 28dd198, made with `signoff sim` (flow bench,
tt), whose test logic and flow are those of the signed-off commit bd06e84. The worst setup path
runs from the window timer into the strobe decode at the slow corner, and the worst hold check
is the removal of the Q0 domain's clear at the timer at the fast corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - setup slack, worst (slow)
     - 0.1083 ns
   * - hold slack, worst (fast)
     - 0.0706 ns
   * - routing violations
     - 0
   * - cells after synthesis
     - 280 (3672 um²)
   * - die
     - 104.4 by 104.4 um
   * - run time
     - 1.4 min wall with the timing report

The clock trees are rooted in a clkbuf_4, because the stock clkbuf_16 puts 7.5 fF of pin on the
macro's weak Q0 and OUTT drivers. The table gives the load that each input presents, the input
pin capacitance of the cell it reaches plus the extracted routed wire, at the slow corner (the
fast corner differs by under 0.1 fF).

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14

   * - Input
     - Pin (fF)
     - Wire (fF)
     - Total (fF)
   * - q0
     - 2.22
     - 5.47
     - 7.69
   * - outt
     - 2.22
     - 9.46
     - 11.69
   * - mode0
     - 2.28
     - 0.55
     - 2.83
   * - mode1
     - 2.28
     - 0.74
     - 3.01
   * - test
     - 2.28
     - 0.61
     - 2.89

The command bench flow in signoff/awarot.toml runs the same script and feeds the rows
test_setup_slack, test_hold_slack and test_route. It exits non-zero when the flow fails and
prints no figure that it could not read.
