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
flip-flops with an asynchronous clear, 55 in all.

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
the OUTT domain as a rising strobe (section 4). The OUTT domain counts the OUTT rising edges from
the opening strobe to the closing one, and sets TDONE one OUTT edge after the last count, when
the count is final. TPASS and TCNT are taken at that edge and do not change until TEST falls.
TDONE rises about 517 Q0 cycles after TEST rises (517.1 in an RTL simulation in /3.5). TEST must
stay high until the result is read, and a new window needs TEST low and high again.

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

Start and stop cross into the OUTT domain as identical rising strobes on one signal. The Q0
domain decodes the window gate from its timer and sends a strobe four Q0 cycles long (16 ns) at
each edge of the gate, launched from a register on the falling edge of Q0. In the OUTT domain the
strobe passes a two-flop synchroniser (strobe_sync), and a third stage finds its rising edge. The
first rising edge starts the count and the second stops it. A strobe spans more than three
periods of the slowest OUTT (4.5 ns), so each one is sampled high at least three times.

Both ends take the same rising edge through the same flip-flops and wires, and because the
window is a whole number of rotation cycles, both meet OUTT at the same position. The count is
therefore exact at every phase of Q0 against OUTT, except where an OUTT edge falls within the
first stage's aperture as the strobe arrives. There start and stop resolve independently, and a
window can read one count high or low (503 or 505 in /4). In /4 the ring holds its position, so
a part at that point would repeat the hazard in every window, but each window resolves afresh.

While the ring holds R0, its state in /4 after start-up, OUTT rises a few hundred ps after Q0
rises, so the strobe reaches the synchroniser about half a Q0 period clear of the OUTT edge that
samples it. With the routed delays below, the aperture lies where OUTT rises 0.30 ns (fast) to
0.79 ns (slow) after Q0 falls at the pins. With OUTT lagging OUT by 113 to 184 ps, the nearest
held ring position (R5 at the slow corner, R4 at the fast corner) lies at least 100 ps from that
point. The Liberty corners of the flow are not the macro's corners, so this margin is an
estimate.

The mode bits come from modectl's register on OUTT and pass their own two-flop synchroniser, so
no path from them is timed. The routed delays of the crossing, early and late with the 5 %
derate, are given below for the sweep of the Q0 to OUTT phase. Q0 and OUTT reach the pins with a
0.3 ns transition.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14

   * - Delay (ns)
     - slow
     - fast
   * - Q0 falling at the pin to the strobe rising at the first synchroniser stage
     - 1.39 to 1.53
     - 0.53 to 0.59
   * - Q0 falling at the pin to the strobe falling at the first synchroniser stage
     - 1.29 to 1.43
     - 0.50 to 0.55
   * - OUTT rising at the pin to the first synchroniser stage's clock
     - 0.67 to 0.74
     - 0.26 to 0.29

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

The table gives the results of one run on commit 44ccf77, made with `signoff sim` (flow bench,
tt) on a machine shared with other jobs. The worst setup path runs from the window timer through
the gate decode into the strobe register.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - setup slack, worst (slow)
     - 0.2125 ns
   * - hold slack, worst (fast)
     - 0.0541 ns
   * - routing violations
     - 0
   * - cells after synthesis
     - 156 (2145 um²)
   * - die
     - 75.2 by 75.2 um
   * - run time
     - 78 s over the flow's steps, under 2 min wall with the timing report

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
     - 4.60
     - 6.82
   * - outt
     - 2.22
     - 7.04
     - 9.26
   * - mode0
     - 2.28
     - 0.51
     - 2.79
   * - mode1
     - 2.28
     - 0.30
     - 2.58
   * - test
     - 2.28
     - 0.25
     - 2.53

The command bench flow in signoff/awarot.toml runs the same script and feeds the rows
test_setup_slack, test_hold_slack and test_route. It exits non-zero when the flow fails and
prints no figure that it could not read.
