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
flip-flops with an asynchronous clear, 45 in all.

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
change until TEST falls. TEST must stay high until the result is read, and a new window needs
TEST low and high again.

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
     - 0.26 to 0.30

5. Mode Changes
===============

A change of the synchronised mode at any OUTT edge from the release until TDONE clears TPASS,
whatever the count, and TCNT still shows the mixed count. The decoded mode leads the ratio that
it selects by two OUTT periods and the synchroniser delays it by two more, so a change is seen
about when the ratio changes. The watch starts on the fourth OUTT edge after the release, before
the window opens, and a change made earlier has taken effect before the first counted edge.

6. Implementation
=================

The logic goes through the stock OpenROAD flow (ORFS) on sky130hd by one script, flow/run.sh
(`make flow`), with its settings in flow/config.mk and its constraints in flow/constraint.sdc.
Q0 is a 4.0 ns clock and OUTT a 3.5 ns clock (the 1.0 GHz input), in asynchronous clock groups.
The flow repairs the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
together, which bound the macro's corners. The script then times the routed design with its
extracted wiring at each corner, with a 5 % derate on every delay (early 0.95, late 1.05), and
prints the worst setup and hold slack and the routing violations (detailed-router DRC markers
plus antenna violations). The flow's `make lvs` is not used.

The table gives the results of one run.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure
     - Value
   * - setup slack, worst (slow)
     - 0.318 ns
   * - hold slack, worst (fast)
     - 0.096 ns
   * - routing violations
     - 0
   * - cells after synthesis
     - 142 (1823 um²)
   * - die
     - 69.5 by 69.5 um
   * - run time
     - 1.9 min wall, 2.6 CPU min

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
     - 2.30
     - 4.52
   * - outt
     - 2.22
     - 6.31
     - 8.53
   * - mode0
     - 2.28
     - 2.22
     - 4.50
   * - mode1
     - 2.28
     - 2.39
     - 4.67
   * - test
     - 2.28
     - 0.60
     - 2.88

The command bench flow in signoff/awarot.toml runs the same script and feeds the rows
test_setup_slack, test_hold_slack and test_route. It exits non-zero when the flow fails and
prints no figure that it could not read.
