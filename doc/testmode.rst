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
flip-flops with an asynchronous clear, 48 in all.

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
the eighth rising edge after the Q0 release, and closes 504 Q0 cycles later. The OUTT domain
counts every OUTT rising edge that samples the window open, and sets TDONE two OUTT edges after
the window closes, when the count is final. TPASS and TCNT are taken at that edge and do not
change until TEST falls. TDONE rises about 516 Q0 cycles after TEST rises (516.5 in an RTL
simulation in /3.5). TEST must stay high until the result is read, and a new window needs TEST
low and high again.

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

Start and stop are the two edges of one window gate, and they cross into the OUTT domain through
one shared two-flop synchroniser. Because the window is a whole number of rotation cycles, both
edges meet OUTT at the same position and see the same delay. The gate is launched from a
register on the falling edge of Q0. While the ring holds R0, its state in /4 after start-up,
OUTT rises a few hundred ps after Q0 rises, so the gate reaches the synchroniser about half a Q0
period clear of the OUTT edge that samples it. Start and stop can resolve differently only when
an OUTT edge falls within a few ps of the first stage's metastable point. With the routed delays
below, that point lies where OUTT rises 0.2 to 0.8 ns after Q0 falls at the pins (fast to slow
corner). R4 or R5 held in /4 can put OUTT there, and so can some positions of the rotating modes.

This hazard is left in the design. When an OUTT edge lies within a few ps of the metastable
point, start and stop resolve independently, and up to half of the windows read one count high
or low (503 or 505 in /4). In /4.5 and /3.5 the ring position at the opening edge depends on when
TEST rises, so a repeated window meets another position. In /4 the ring holds its position, and
every repeated window meets the same point. A part that fails in /4 by exactly one count must
therefore be tested again after a short spell of /4.5, which leaves the ring at another position.
A fix would choose the launch edge from the OUTT phase, which needs a second crossing, and was
not built.

The mode bits come from modectl's register on OUTT and pass their own two-flop synchroniser, so
no path from them is timed. The routed delays of the crossing, with the 5 % derate, are given
below for the sweep of the Q0 to OUTT phase. Q0 and OUTT reach the pins with a 0.3 ns
transition.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14

   * - Delay (ns)
     - slow
     - fast
   * - Q0 falling at the pin to the gate at the first synchroniser stage
     - 1.25 to 1.48
     - 0.48 to 0.57
   * - OUTT rising at the pin to the OUTT flip-flops' clocks
     - 0.66 to 0.75
     - 0.26 to 0.29

5. Mode Changes
===============

The expected count follows the synchronised mode, so a window must hold periods of one ratio to
pass. A decoded change taken on OUTT edge n first alters the period that ends on edge n, because
the decoded mode changes two OUTT periods ahead of the ratio and the synchroniser reports it on
the third edge. The count trails the window gate by the synchroniser's two edges, so a change
taken on the edge before the first counted one already mixes the window.

The mode watch registers every change of the synchronised mode and clears TPASS for each change
taken from three OUTT edges before the first counted edge until TDONE, whatever the count. TCNT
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

The table gives the results of one run on commit 9375ea6, made with `signoff sim` (flow bench,
tt) on a machine shared with other jobs.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - setup slack, worst (slow)
     - 0.338 ns
   * - hold slack, worst (fast)
     - 0.095 ns
   * - routing violations
     - 0
   * - cells after synthesis
     - 145 (1923 um²)
   * - die
     - 71.3 by 71.3 um
   * - run time
     - 4.1 min wall, 6.7 CPU min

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
     - 5.05
     - 7.28
   * - outt
     - 2.22
     - 7.42
     - 9.64
   * - mode0
     - 2.28
     - 0.47
     - 2.75
   * - mode1
     - 2.28
     - 2.67
     - 4.95
   * - test
     - 2.28
     - 0.72
     - 2.99

The command bench flow in signoff/awarot.toml runs the same script and feeds the rows
test_setup_slack, test_hold_slack and test_route. It exits non-zero when the flow fails and
prints no figure that it could not read.
