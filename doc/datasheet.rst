.. ---------------------------------------------------------------------------
.. datasheet.rst      AWAROT fractional divider, datasheet
.. ---------------------------------------------------------------------------

==========================================
AWAROT Phase-Rotating Fractional Divider
==========================================

1. Description
==============

AWAROT is a fractional-divider hard macro in SKY130 at 1.8 V for radio chips. It divides a
differential clock of 1.0 to 1.6 GHz from an LC DCO by 4, 4.5 or 3.5, so that the DCO can sit a
fractional step away from the carrier and from the other cores' oscillators. A divide-by-4 of
four complementary clocked latches gives eight phases half an input period apart, and an 8:1
multiplexer of pass gates passes one phase per output period. Holding the selection gives /4,
moving it one phase later every period gives /4.5, and one phase earlier gives /3.5 (the
phase-rotating divider of "Toward Solving Multichannel RF-SoC Integration Issues Through Digital
Fractional Division", IEEE Trans. VLSI Systems, 2016, Section IV). The feed-forward path holds
only the input buffer, one latch, one pass gate and the output buffer. The ring counter, the
retiming flip-flops and the mode control sit on the feedback path, clocked from OUTT and from the
phases. The main figure is the worst fractional spur at multiples of f_out/8.

A production test mode counts the output edges over a window of 2016 input cycles and compares
the count with the exact result for the mode.

2. Features
===========

- Division by 4, 4.5 and 3.5 at 1.0 to 1.6 GHz input, rail-to-rail output into 50 fF
- No dropped or added output edge, and every mode change taken on a defined output edge
- No reset pin: the divider and the ring counter start by themselves from any state, and OUT is
  valid from the 10th output period
- Worst fractional spur below -40 dBc at every corner over ten mismatch seeds (extracted core)
- Drawn core (divider, taps, multiplexer, output buffer) of 78.4 by 78.4 um, DRC clean and LVS
  matched, with at most 25 fF of wiring on each latch output, clock and X
- Production test mode in synthesisable SystemVerilog, placed and routed by the stock OpenROAD
  flow on sky130hd
- Python spur model fed by the per-phase delays of the extracted core

3. Pins
=======

The macro has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.80 V, 1.71 to 1.89 V
   * - INP, INN
     - input
     - clock, 1.0 to 1.6 GHz, sine of 1.0 Vpp per side about 0.9 V, 50 ohm source per side
   * - DIV4
     - input
     - /4 when high, whatever UP and DN are
   * - UP
     - input
     - /4.5 when high alone
   * - DN
     - input
     - /3.5 when high alone
   * - TEST
     - input
     - high runs one test window and holds its result, low resets the test logic
   * - OUT
     - output
     - divided clock, rail to rail into 50 fF
   * - TCNT[9:0]
     - output
     - count of output edges in the last test window
   * - TPASS
     - output
     - the count equals the exact count of the decoded mode
   * - TDONE
     - output
     - the test window has closed and TCNT and TPASS are valid

UP and DN high together, or all three mode pins low, select /4. The mode pins are asynchronous.
They are sampled together on the rising edge of OUTT (the output buffer's copy of OUT that clocks
the feedback logic), and a new code is taken only when two samples in a row agree. With s the
first OUTT rising edge that samples the new pins, the first output period of the new length is
period s + 3.

4. Operating Conditions
=======================

The macro is specified and signed off over the conditions below. The four corners of the
sign-off combine them as tt (1.80 V, 25 C), ss at 1.71 V and 85 C, ss at 1.71 V and -20 C, and
ff at 1.89 V and -20 C.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply voltage (V)
     - 1.71
     - 1.80
     - 1.89
   * - Temperature (C)
     - -20
     - 25
     - 85
   * - Input frequency (GHz)
     - 1.0
     -
     - 1.6
   * - Input swing per side (Vpp), about 0.9 V
     -
     - 1.0
     -
   * - Output load (fF)
     -
     - 50
     -

5. Blocks
=========

Each block is one file. Leaf cells are xschem schematics in xschem/, the sources a designer
edits, with the reason for each size written beside its device. ``make netlists`` turns them into
SPICE, and the blocks above them are hand-written SPICE in spice/. The macro flattens to 847
transistors (1292 in the first cut). With the drawn core extracted, in which every finger and
dummy is a device of its own, a whole-macro run holds 962.

The table lists the blocks with their main sizes (W/L in um, L = 0.15 where not given) and
their transistor counts.

.. list-table::
   :header-rows: 1

   * - Block
     - Leaf cells
     - Function and sizes
     - Transistors
   * - inbuf
     - receiver, clock_driver
     - one inverter per side (n 10/0.3, p 12) with a weak cross-coupled pair (p 2, n 1), drivers n 8, p 16
     - 12
   * - div4
     - latch
     - four complementary clocked latches in a Johnson ring: nMOS tail 12 and pair 8, pMOS tail 18 and pair 12 on the opposite clock, keeper always on, p 3, n 1.2, phase inverters p 24, n 10.4
     - 56
   * - mux8
     - pass_gate
     - eight complementary pass gates onto X, n 4, p 8
     - 16
   * - outbuf
     - output_driver, feedback_driver
     - X to OUT through 4/8 and 6/12 into 50 fF, X to OUTT through 0.5/1 and 1.5/3
     - 8
   * - core
     - tap
     - div4, eight taps (n 1, p 2, Q(k) driven by P(k+4)), mux8 and outbuf, drawn and extracted
     - 96
   * - retime8
     - retimer
     - static flip-flop k clocked by Q(k+5) that drives S(k) and SB(k) itself
     - 184
   * - ring8
     - flop, mux3, level_latch, gates
     - one-hot ring of flip-flops on OUTT (bit 0 stored inverted), one-hot check held from OUTT's falling edge, watchdog in the Q0 domain
     - 383
   * - modectl
     - flop, mux2, gates
     - one sampling rank for DIV4, UP, DN on OUTT, agreement of two samples, mode register and decode
     - 172

The latch drives both of its outputs on every transparent phase: the nMOS pair pulls one down
while the pMOS pair, on a tail clocked by the opposite clock, pulls the other up. Every phase
edge, rising or falling, is therefore driven. The watchdog holds two flags set on Q0's falling
edge, one cleared while OUTT is high and one while it is low. A flag that survives a whole Q0
period loads R0 through the ring's clear, so OUTT held at any level (high, low or at mid-rail,
as an all-one ring leaves it) for four to eight input periods fires it, while no legal level
lasts more than 2.5 input periods.

The block figures below come from block decks run while designing with the schematic core, which
are not part of the project, at 1.6 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - retimer tau, tap rising edge to S and SB (ns)
     - 0.175 to 0.199
     - 0.222 to 0.268
     - 0.216 to 0.254
     - 0.138 to 0.154
   * - ring settled after OUTT (ns)
     -
     -
     - 0.418
     -

6. Electrical Characteristics
=============================

The tables give every row of the sign-off with its limit, the typical figure (the tt corner,
over its seeds where the row has them), the worst figure over the corners, input frequencies,
ratios and seeds, and the netlist that the figure comes from. Every transistor figure is taken
with the drawn core extracted (capacitance only) and every other block as its schematic with
junction areas and estimated wire loads. The noise floor is an estimate from .noise, because
ngspice has no periodic noise analysis. A row marked missed stands in signoff/pending with its
reason, and a stretch row gates nothing.

.. results begin

.. Written by tools/datasheet_tables.py from the clean-clone CI run of commit bd06e84 (.ci/run, 2026-12-22).

The rows of the specification are listed first.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Typical
     - Worst
     - Worst at
     - Source
     - Status
   * - function_tt
     - = 0
     - edges
     - 0
     - 0
     - tt 1 GHz
     - transistors, extracted core
     - met
   * - edge_count
     - = 0
     - edges
     - 0
     - 0
     - tt 1 GHz
     - transistors, extracted core
     - met
   * - defined_change
     - = 0
     - periods
     - 0
     - 0
     - tt 1 GHz
     - transistors, extracted core
     - met
   * - min_pulse
     - >= 0.4
     - 
     - 2.76 to 2.83
     - 2.61
     - ss_cold 1.6 GHz
     - transistors, extracted core
     - met
   * - startup
     - = 0
     - periods
     - 0
     - 0
     - tt 1 GHz start=0
     - transistors, extracted core
     - met
   * - spur
     - <= -40
     - dBc
     - -66.8 to -53
     - -48.1
     - ss_cold 1.6 GHz ratio=3.5 sample 1
     - transistors, extracted core
     - met
   * - spur_typical_stretch
     - <= -50
     - dBc
     - -66.8 to -53
     - -53
     - tt 1.6 GHz ratio=3.5 sample 1
     - transistors, extracted core
     - stretch, met
   * - phase_steps (rising edges of OUT)
     - <= 4
     - ps
     - 0.469 to 1.98
     - 2.72
     - ss_cold 1.6 GHz ratio=3.5 sample 1
     - transistors, extracted core
     - met
   * - noise_floor
     - <= -145
     - dBc/Hz
     - -152
     - -146
     - ss_hot 1.6 GHz
     - estimate, extracted core
     - met
   * - supply_current
     - <= 3
     - mA
     - 2.65
     - 2.65
     - tt 1.6 GHz
     - transistors, extracted core
     - met
   * - model_agreement
     - <= 3
     - dB
     - 0.000725 to 0.0728
     - 0.0728
     - tt 1.6 GHz sample 1
     - model and extracted core
     - met
   * - test_bench
     - = 0
     - checks
     - 0
     - 0
     - tt
     - Icarus, RTL
     - met
   * - test_modes
     - >= 3
     - modes
     - 3
     - 3
     - tt
     - Icarus, RTL
     - met
   * - test_reset
     - = 0
     - bits
     - 0
     - 0
     - tt
     - Icarus, RTL
     - met
   * - test_setup_slack
     - >= 0
     - ns
     - 0.108
     - 0.108
     - tt
     - OpenROAD, routed RTL
     - met
   * - test_hold_slack
     - >= 0
     - ns
     - 0.0706
     - 0.0706
     - tt
     - OpenROAD, routed RTL
     - met
   * - test_route
     - = 0
     - 
     - 0
     - 0
     - tt
     - OpenROAD, routed RTL
     - met

The design's own rows follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Typical
     - Worst
     - Worst at
     - Source
     - Status
   * - startup_adjacent_hold
     - = 0
     - periods
     - 0
     - 0
     - tt 1.6 GHz start=6
     - transistors, extracted core
     - met
   * - startup_stuck_divider
     - = 0
     - periods
     - 0
     - 0
     - tt 1.6 GHz start=7
     - transistors, extracted core
     - met
   * - phase_steps_nominal
     - <= 1
     - ps
     - 0.133
     - 0.218
     - ss_hot 1.6 GHz
     - input buffer and extracted core
     - met
   * - fall_steps_nominal
     - <= 1
     - ps
     - 0.446
     - 0.581
     - ss_hot 1.6 GHz
     - input buffer and extracted core
     - met
   * - rotation_periods
     - = 0
     - periods
     - 0
     - 0
     - tt 1 GHz ratio=4.5
     - transistors, extracted core
     - met
   * - escape_classes
     - <= 8
     - periods
     - 0.239 to 0.615
     - 0.746
     - ss_hot 1.6 GHz start=1
     - input buffer and extracted core
     - met
   * - escape_mismatch
     - <= 20
     - ns
     - 1.24 to 1.87
     - 1.87
     - ss_hot 1.6 GHz start=1 sample 7
     - input buffer and extracted core
     - met
   * - model_spur_nominal
     - <= -55
     - dBc
     - -70.2
     - -66.4
     - ss_hot 1.6 GHz
     - input buffer and extracted core
     - met
   * - phase_cap_spread
     - <= 1
     - %
     - 0.499
     - 0.499
     - tt
     - caps
     - met

.. results end

The noise floor reads -151.6 dBc/Hz at tt, -146.4 dBc/Hz at ss_hot, -146.5 dBc/Hz at ss_cold
(-146.46, 0.04 dB short of the design target of -146.5) and -156.9 dBc/Hz at ff_cold. Each
stage's threshold is found by one operating point with the stage's output fed back to its input,
because threshold sweeps at ff_cold (-20 C) needed gmin stepping at most points and passed the
bench's time limit.

The phase steps, taken on OUT's rising edges, read 2.72 ps at worst (ss_cold, seed 1, /3.5),
under the design target of 3.5 ps at every corner. The first drawn core read 4.06 ps there,
because its wiring (about 46 fF on each latch output, 38 fF on each clock and 37 fF on X) slowed
every phase edge and each device's mismatch moved its edge in proportion. The compact core halves
that wiring, and the latch's nMOS pair is now 8 um on a 12 um tail (doc/design_failures.rst,
failure 13). The worst seeds' remaining steps come mostly from the receiver's input nMOS, as a CK
against CKB pattern. Steps on OUT's falling edges are larger (own row fall_steps_nominal).

The divider leaves every state off its cycle by itself: the own rows escape_classes and
escape_mismatch and startup_stuck_divider, which failed at ss_hot with the first drawn core, are
met at every corner (section 7.1).

The figure below shows the worst spur of every seed at each corner, and the one after it the RMS
phase step. Both come from the spur bench (transistors, extracted core).

.. image:: img/spurs_corners.png

.. image:: img/steps_corners.png

6.1 Supply Current by Block
---------------------------

The supply current at tt in /4.5 at 1.6 GHz splits by block as below. The ledger bench
(benches/ledger.sp, `make ledger`) runs the macro's top level with one supply source per block,
and its total equals the power bench's figure. The figures are from its run on the core of
commit e03eff9 (transistors, extracted core), made outside CI. The drawn core has one supply
net, so the part of its current that its wiring takes is estimated from the extracted
capacitances at 1.8 V (0.72 uA per fF at 0.4 GHz for latch outputs and phases, 0.64 uA per fF
for X at 0.36 GHz).

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
     - Where it goes
   * - receiver
     - 0.387
     - two input inverters biased across the sine's slow crossing, and their keeper
   * - clock drivers
     - 0.676
     - CK and CKB, each loading two nMOS tails of 12 um, two pMOS tails of 18 um and 24.7 fF of wiring
   * - core
     - 1.419
     - four latches and their phase inverters at 0.4 GHz, taps, pass gates and the output buffer into 50 fF; the wiring of latch outputs, phases and X takes about 0.21 mA of it
   * - retime8
     - 0.053
     - eight retimers clocked by the taps
   * - ring8
     - 0.082
     - ring counter on OUTT, its check and watchdog
   * - modectl
     - 0.007
     - mode sampling on OUTT
   * - test feeds
     - 0.023
     - buffers from Q0, OUTT and the mode bits to the test logic, held in reset
   * - total
     - 2.648
     - against the design target of 2.85 mA and the limit of 3 mA

7. Mode Changes and Start-Up
============================

The count bench runs the whole macro for 64 output periods in each of /4, /4.5 and /3.5 and then
12 periods of /4, at 1.0 and 1.6 GHz and every corner, and checks every output period against
the expected sequence. The direct change from /4.5 to /3.5 is placed 150 ps before an OUTT edge,
where two separate synchronisers would disagree. The figure shows the output periods through the
changes (transistors, extracted core).

.. image:: img/count_periods.png

The macro has no reset pin. The startup bench starts it from a supply ramp in /4 and /4.5 and
from corrupt states set by .ic (an all-zero and an all-one ring, R0 with R4, R0 with R1, R4 with
R5 in /4, and divider latches held with equal outputs), and counts the missing or wrong periods
among 16 periods from the 10th. OUT is valid from the 10th output period after the supply and
the input clock are present. Before then, while the divider leaves a state off its cycle and the
ring settles, OUT can carry short periods and pulses shorter than 40 % of the phase spacing. A
watchdog in the Q0 domain loads R0 when OUTT holds one level for one Q0 period (four to eight
input periods), and a one-hot check on OUTT's falling edge repairs a ring with two bits set at
its next shift.

7.1 Divider Start-Up
--------------------

Each output of the complementary latch is its own clocked inverter, so the divide-by-4 is one
ring of eight clocked inverters (D0, D1B, D2, D3B, D0B, D1, D2B, D3). It holds 16 patterns, of
which four form the divide-by-4 cycle. The other 12 fall into five classes, written below as the
values held at D0, D2, D0B and D2B. Two of them are static, with both outputs of every latch equal,
and two keep every phase at a period of 4 T_in, so escape is judged from the latch pairs and not
from OUT. The escape bench (benches/escape.sp) runs inbuf and the extracted core with the
selection held, started by .ic in one member of each class with every Dk 0.1 mV above DkB, and
takes the divider as escaped from the first hold end after which every latch's outputs differ by
more than VDD/2 at each of its hold ends.

.. list-table::
   :header-rows: 1

   * - Start
     - Pattern
     - Class
   * - 0
     - 1111
     - static, high pairs on the CK latches
   * - 1
     - 0000
     - static, high pairs on the CKB latches
   * - 2
     - 0101
     - phases at 2 T_in
   * - 3
     - 0001
     - two latches equal, phases at 4 T_in and 25 % duty
   * - 4
     - 0111
     - two latches equal, phases at 4 T_in and 75 % duty

The equal state cannot persist because the keeper is always on. While a latch tracks equal
inputs, its input pairs drive both outputs towards one rail against the keeper, which holds them
off the rail (an equal low pair at about 0.25 V at ss_hot). In the hold phase the keeper, whose
two inverters both see the same input, pulls the pair's common mode towards its switching point.
The next latch then tracks a pair that is no longer at the rail, and within about two input
periods the ring's common mode sits near the switching point, where the pairs have gain and
split. The 0.1 mV split of the start washes out within the first half period, so the split
that grows is the circuit's own imbalance (mismatch, the layout, and the selected phase's load).
The table shows it for start 1 at ss_hot with nominal devices, from the escape run of the
clean-clone run named in section 6 (tools/escape_growth.py): the smallest pair difference at
each hold end.

.. list-table::
   :header-rows: 1

   * - Hold end (ns)
     - 0.303
     - 0.615
     - 0.928
     - 1.240
     - 1.553
     - 1.865
     - 2.177
   * - Smallest pair difference (mV)
     - 1.5
     - 3.5
     - 18.4
     - 67.6
     - 512
     - 1504
     - 1495

The plan asked for a hold that regenerates an equal pair past the next stage's threshold within
one hold phase (t_cm + 8 tau within T_in/2 at ss_hot). This latch does not: within its first
hold phase at ss_hot the keeper moves an equal low pair's common mode from 0.25 V to only
0.68 V, and the pair difference grows by a factor of 2 to 8 per half period while the common
mode is away from the switching point. The escape instead takes two to three hold phases through the ring,
which the escape rows hold to at most 8 output periods at every corner, nominal and with ten
mismatch seeds at ss_hot (section 6). A keeper clocked into the hold phase, which would not
fight the inputs, was tried first and left the static classes only at the size of the input pair
(doc/design_failures.rst, failure 24).

8. Spur Model
=============

The spur model, model/awarot_model.py, predicts the fractional spurs from the eight per-phase
rising and falling delays of OUT. Output period n starts on phase k(n), which moves one phase later
every period in /4.5 and one phase earlier in /3.5. Its rising edge carries the rising delay of
phase k(n), and OUT falls two input periods later with that phase's falling delay. The spur at
m f_out/8 is the larger sideband of the fundamental of the square wave rebuilt from these edges
over one rotation cycle, computed by the same code in benches/measure.py as the spur bench. For
timing errors e_n of one edge alone, this reduces to

::

    S_m = | (1/8) sum_n (2 pi e_n / T_out) exp(-j 2 pi m n / 8) |

which the model also gives. The noise floor L of the noise bench, taken at f_in/4.5, enters as
Gaussian jitter on every edge with sigma^2 = L f_out / (2 pi f_out)^2. The model's edge_train()
gives the OUT and Q0 edges of any sequence of ratios with these delays and jitter, for the test
logic's bench. The phases bench prints the model's figures for its own delays (model_worst_dbc),
and the row model_spur_nominal holds them at every corner.

The model bench checks the model against the transistors with one mismatch draw per seed. One
ngspice run of the whole macro, with the leaf schematics and the extracted core (391 capacitors),
first holds the selection at each phase in /4, with the ring started at R(k) by .ic, and takes
each phase's delays from OUT. The same run then rotates in /3.5 and /4.5 from R0, as the spur
bench does. Figures named model_ come from the model on the measured delays, and figures named
transistor_ from the macro's rotation runs. The table gives the five seeds of model_agreement at
tt and 1.6 GHz, from the clean-clone CI run of commit bd06e84 (.ci/run, 2026-12-22). The phase
step RMS is the model's, from the held delays.

.. list-table::
   :header-rows: 1

   * - Seed
     - Model, worst spur (dBc)
     - Transistors, worst spur (dBc)
     - spur_error_db
     - Phase step RMS (ps)
   * - 1
     - -58.09
     - -58.16
     - 0.073
     - 0.93
   * - 2
     - -54.05
     - -54.02
     - 0.030
     - 0.70
   * - 3
     - -63.32
     - -63.26
     - 0.054
     - 0.47
   * - 4
     - -59.63
     - -59.64
     - 0.014
     - 0.93
   * - 5
     - -53.39
     - -53.39
     - 0.001
     - 2.42

The figure shows the same comparison for the seeds of the run named in section 6.

.. image:: img/model_agreement.png

The seeds draw other mismatch than the spur bench's seeds of the same number, because a draw
follows the order of the devices in each deck. One seed took 200 to 250 s of one core in that
run, and the row about 20 CPU minutes. The eight held phases take about half of it.

The planted fault receiver_short_l draws the receiver's INP input nMOS at L 0.15. The table gives
the model's worst spur from the phases bench at nominal devices, the design's from the clean-clone
CI run of commit bd06e84. In the same run the fault's rerun read -33.4 to -28.0 dBc over the four
corners, against the limit of -55 dBc, so the fault is caught at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Design (dBc)
   * - tt
     - -70.2
   * - ss_hot
     - -66.4
   * - ss_cold
     - -71.6
   * - ff_cold
     - -79.7

``make spectrum`` runs the phases and noise benches at tt (or takes the run folders named by DELAYS
and NOISE) and builds a record of 32768 output periods from the model, with the measured delays
and the noise floor as edge jitter. It writes doc/img/spectrum_tt.png and doc/img/spectrum_tt.txt,
which lists each spur from one rotation cycle beside the one read in the long record. It is not
part of CI. The plot and its list were made on the design before the core was redrawn
(commit 8314936) and were not made again. The floor read in the record lies about 3 dB under the noise bench's figure, because
the bench's estimate puts the jitter on one edge per period and the model jitters both edges
independently.

.. image:: img/spectrum_tt.png

9. Test Mode
============

The test logic (rtl/testmode.sv) counts the rising edges of OUTT over a window of 504 Q0 cycles
(2016 input cycles) and compares the count with 504 (/4), 576 (/3.5) or 448 (/4.5) for the mode
that modectl has decoded. The window opens 8 Q0 cycles after a synchronised TEST edge. Start and
stop cross into the OUTT domain as two identical rising strobes through one two-flop
synchroniser, so both ends of the window see the same path. Each end is launched twice, from Q0
falling and from the next Q0 rise, into two synchronisers with a count each, and the result
takes the count that is exact, because an OUTT edge can meet the aperture of only one of them. A
mode change from three OUTT edges
before the first counted edge until TDONE clears TPASS. TEST low resets the logic asynchronously,
with a synchronised release in each clock domain, and TEST must stay high until the result is
read. In normal operation the logic is held reset and draws leakage only, so the transistor
benches load Q0, OUTT and the mode bits with the buffers that feed it and its routed input pins.

The flow's figures in the table come from one run of the flow bench (signoff sim, tt) on commit
28dd198, whose test logic and flow are those of the signed-off commit bd06e84, and the clean-clone
run named in section 6 read the same slacks and no violation. The testbench's figures come from
that clean-clone run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Cells after synthesis, area (sky130hd)
     - 280 cells, 3672 um²
     - Yosys in the flow
   * - Worst setup slack, slow corner, 5 % derate
     - 0.1083 ns
     - OpenROAD, routed
   * - Worst hold slack, fast corner, 5 % derate
     - 0.0706 ns
     - OpenROAD, routed
   * - Routing and antenna violations
     - 0
     - OpenROAD, routed
   * - Testbench cases (checks), failed checks
     - 1953 (7826), 0
     - Icarus, RTL with routed crossing delays
   * - Output bits unknown after reset
     - 0
     - Icarus, RTL

In 25 cases of the testbench's sweep of the Q0 to OUTT phase an OUTT edge lies exactly on the
early synchroniser's sampling instant, with 0.6 ps of jitter drawn separately at the opening and
at the close, and the early count reads one off. The late count is exact in each of them and is
reported. The routed netlist with its SDF read the exact count in all 898 sweep cases at each
corner. An edge dropped or added in the span at either end of the window that only one launch
covers (about 1.9 ns) would pass, and so would a single dropped or added edge in a part whose
phase lies within one launch's aperture, where that launch's count can be one off the other way. One whole window also ran on the transistor macro (extracted core) in /4.5 at
1.0 GHz and tt, with the single-launch RTL of commit d1a62f0 in Icarus reading the macro's
buffered Q0, OUTT and mode bits through ngspice's d_cosim (`make testwindow`). It counted 448
edges with TPASS and TDONE high, and was not run again with the present logic.

TDONE never rises if OUTT stops, because the result registers are clocked by OUTT, so a tester
must treat TDONE still low 530 Q0 cycles after TEST rises as a fail. doc/testmode.rst describes the logic, its crossing and its
flow, and doc/logic_bench.md its testbenches.

10. Layout
==========

The core is drawn by one Magic Tcl script, layout/core.tcl (`make layout`), from the kit's device
generators, placed and wired by explicit coordinates. The four latches sit in a 2x2 square of
square quadrants, mirror images of one another, so that every matched device has one gate
orientation. Each quadrant holds, from the centre outwards, a phase row (pass gates, taps and
phase nMOS), a second phase row (taps and phase pMOS), the latch's pMOS row and its nMOS row, with
dummies closing both latch rows. The CK latches are on one diagonal and the CKB latches on the
other. Every latch's pins lie on its quadrant's diagonal, so every ring link is one drawing turned
by 90 degrees, with the same crossover, and no trim plate evens the links out. Each clock has a
bar in the central channel and one between the phase and latch rows, fed from the centre by equal
branches, CKB as the mirror image of CK. X runs along the channel's centre line with the output
buffer in the centre column. Every finger is a device in the extracted netlist, so devices are
drawn in at most four fingers, and the extracted core holds 195 devices. The core measures 78.44
by 78.44 um (6,153 um2, half of the first drawing's 12,565 um2).

.. image:: img/core_layout.png

The core passes Magic's full DRC and the kit's KLayout deck, and LVS matches (signoff/core.toml).
Only capacitance is extracted. The table gives the extracted wiring capacitance of the matched
nets (tools/core_caps.py, typical corner), each net's total to every other net, against the first
drawing.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Nets
     - Mean (fF)
     - Largest deviation from the mean
     - First drawing (fF)
   * - D0..D3, D0B..D3B (latch outputs)
     - 24.44
     - 0.91 %
     - 45.78
   * - CK, CKB
     - 24.72
     - 0.19 %
     - 38.43
   * - X
     - 24.93
     -
     - about 37
   * - P0..P7
     - 9.28
     - 0.50 %
     - 19.10
   * - Q0..Q7
     - 2.48
     - 0.38 %
     - 2.14

The coupling between the two wires of a ring link counts twice, because they switch in opposite
directions. It reads 3.106 fF on links 0-1 and 2-3, 3.072 fF on link 1-2 and 3.067 fF on the wrap,
within 0.66 % of each other. In links 0-1 and 2-3 the inverted output's stub must cross the true
output's trunk, which no path in links 1-2 and 3-0 does, so that trunk drops to metal2 under the
crossing, where a metal4 stub couples about a third as much as over metal3, and the inverted trunk
drops to metal2 as well so that both wires keep the same vias. The wrap needs one swap more than
the other links, and its inner lane dips to metal2 where its own landing crosses it. The lanes
swap beside the latch rows, so that the lane running past the phase inverters carries the net of
their gates.

The views of the core are the layout script, the extracted netlist that `signoff run` writes into
each run folder, and the LVS netlist build/netlists/core_lvs.spice. The test logic is a separate
routed block (build/flow).

11. Verification
================

Every row of the specification is a row of signoff/awarot.limits.toml, a copy of the locked
limits, and the project's configuration signoff/awarot.toml defines the benches behind them and
adds own rows. signoff/core.toml holds the drawn core's DRC, LVS and its own row.

The benches are listed below. Each is a plain ngspice deck, and a post script in Python turns
its waveforms into figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck and script
     - What it runs
     - Figures
   * - count
     - count.sp, count_post.py
     - whole macro from .ic, /4, /4.5 and /3.5 for 64 periods each and /4 for 12, at 1.0 and 1.6 GHz; the /4.5 to /3.5 change lies 150 ps before an OUTT edge
     - edge_error, period_errors, min_pulse_ratio, select_margin_ps, ring_margin_ps
   * - startup
     - startup.sp, startup_post.py
     - supply ramps in /4 and /4.5, rings set by .ic to all-zero, all-one, R0+R4, R0+R1, R4+R5, and divider latches stuck with equal outputs
     - bad_periods, judged over 16 periods from the 10th
   * - spur
     - rotation.sp, spur_post.py
     - /3.5 and /4.5 at 1.6 GHz from .ic, 3 settling periods and one rotation cycle, 10 mismatch seeds
     - worst_dbc, step_rms_ps, spur_m1_dbc to spur_m7_dbc
   * - power
     - rotation.sp, power_post.py
     - /4.5 at 1.6 GHz, mean supply current over one rotation cycle
     - idd_ma
   * - periods
     - rotation.sp, periods_post.py
     - /4.5 at 1.0 GHz, nominal devices
     - wrong_periods
   * - phases
     - phases.sp, phases_post.py
     - inbuf and the extracted core with the selection held at each phase in turn (alterparam and reset in one run)
     - rise0_ps to fall7_ps, step_rms_ps, fall_step_rms_ps, predicted_worst_dbc, model_worst_dbc
   * - noise
     - noise.sp
     - latch, pass gate, X and outbuf each at its switching threshold (found with the stage's output fed back to its input), .noise, and a .tran for slews
     - floor_dbc_hz (an estimate)
   * - escape
     - escape.sp, escape_post.py
     - inbuf and the extracted core with the selection held, started by .ic in one member of each off-cycle class of the divider, each Dk 0.1 mV above DkB, 12 output periods at 1.6 GHz
     - escape_periods, escape_ns
   * - caps
     - core_caps_post.py (core.toml)
     - the extracted core's capacitors
     - phase_cap_spread_pct
   * - model
     - model_bench.py, model.sp (command)
     - whole macro with the extracted core and one mismatch draw, the selection held at each phase in /4, then /3.5 and /4.5 as in the spur bench
     - model_worst_dbc, transistor_worst_dbc, spur_error_db

The spur figure is taken from the square wave rebuilt from all edge timestamps of OUT, rising and
falling, over the judged rotation cycle. Its Fourier coefficients are summed in closed form over
the edges, and the spur at m f_out/8 is the larger of the two sidebands of the fundamental at that
offset. ``make cycles`` runs the spur bench at tt with two cycles, two seeds and both ratios, on
commit bac753a. Each of the eight rising and falling edge positions agreed between the two cycles
to 0.0031 ps or better (the plan asks for 0.05 ps), so one judged cycle after three settling
periods holds the whole answer. The phase-step row stays the rising-edge figure of the
specification.

The noise floor is an estimate. ngspice has no periodic noise analysis, so each stage's output
noise at threshold is divided by the slew of its edge, the white part integrated over the stage's
bandwidth, and the flicker part taken at 10 MHz.

Edge times are taken where OUT crosses VDD/2, by linear interpolation between the solver's time
points, in benches/measure.py, which all post scripts share. A missing edge or period counts as
an error, and a run that cannot give a figure prints none, so no row reads good on a dead output.
Start states are set by .ic lines written by benches/make_state.py into benches/state.spice, and
the startup bench fails a run whose .ic did not take. No ideal source, switch or delay sits inside
or between the blocks. Benches drive the pins through 50 ohm with real edges, every device has
its junction areas, and the core's wiring is its extracted capacitance.

11.1 Own Rows
-------------

The own rows below guard cases that the locked rows do not reach.

.. list-table::
   :header-rows: 1

   * - Row
     - Bench, runs
     - Limit
     - Guards against
   * - startup_adjacent_hold
     - startup, start 6, 1.6 GHz
     - 0 periods
     - R4 and R5 set in /4, where the ring never shifts
   * - startup_stuck_divider
     - startup, start 7, 1.6 GHz
     - 0 periods
     - divider latches started with equal outputs (each Dk 0.1 mV above DkB), through the whole macro
   * - escape_classes
     - escape, starts 0 to 4, 1.6 GHz, nominal devices
     - at most 8 periods
     - a divider that stays off its cycle (section 7.1)
   * - escape_mismatch
     - escape, starts 0 and 1, ss_hot, ten mismatch seeds
     - at most 20 ns
     - the same for the static classes, read in ns because a count can read alike for every seed
   * - phase_steps_nominal
     - phases, nominal devices
     - at most 1 ps
     - a layout that loads some latches more than others (rising edges)
   * - fall_steps_nominal
     - phases, nominal devices
     - at most 1 ps
     - the same on the falling edges
   * - rotation_periods
     - periods, /4.5 at 1.0 GHz, where a late select counts 12 wrong periods at every corner
     - 0 periods
     - a select that moves late
   * - model_spur_nominal
     - phases, nominal devices
     - at most -55 dBc
     - a skew between CK and CKB or any phase offset, as the model turns it into a spur

11.2 Planted Faults
-------------------

Each fault is a patch in tests/cases/ that signoff applies to a copy of the project, whose first
lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - late_select
     - every retimer clocked from its own tap Q(k) instead of Q(k+5)
     - rotation_periods, every corner
   * - long_phase_wire
     - the phase wire P3 drawn 20 um longer than the other seven
     - phase_cap_spread in core.toml (13.3 % against 1 %)
   * - receiver_short_l
     - the receiver's INP input nMOS drawn at L 0.15 instead of 0.3
     - model_spur_nominal, every corner (-33.4 to -28.0 dBc against -55 dBc)
   * - short_window
     - the test window closed one Q0 cycle early (503 Q0 cycles)
     - test_modes (0 modes against 3, 3424 failed checks of the logic bench)

11.3 Crossed Corners
--------------------

The locked corners stay the four above. The short block benches were also run once, outside
CI, at the crossings that the specification's ranges allow: sf and fs at 1.71 V at -20 and 85 C,
where the divider latch's nMOS side must still overpower its keeper, the retimers must keep their
window and the receiver must still cross, and ff at 1.71 V and 85 C (fast and hot at low
supply). The macro holds no kit resistor or capacitor, so corners of passives against
transistors change nothing. ``make crossed`` runs sweeps/crossed.toml, with the extracted core:
the phases bench (nominal devices), the periods bench in /3.5 and /4.5 at both input frequencies,
startup from a supply ramp, an all-zero ring, an all-one ring and stuck divider latches at
1.6 GHz, and the escape bench from every off-cycle class of the divider. The table gives the
result of that run, made on commit e03eff9, whose circuits, benches and layout are those signed
off above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted worst spur, nominal (dBc)
     - Phase step RMS, rising, nominal (ps)
     - Phase step RMS, falling, nominal (ps)
     - Wrong periods (4 runs)
     - Bad start-up periods (4 runs)
     - Longest escape (output periods, 5 runs)
   * - tt
     - -70.2
     - 0.13
     - 0.45
     - 0
     - 0
     - 0.61
   * - sf_cold
     - -68.6
     - 0.11
     - 0.55
     - 0
     - 0
     - 0.61
   * - sf_hot
     - -66.7
     - 0.13
     - 0.64
     - 0
     - 0
     - 0.62
   * - fs_cold
     - -67.4
     - 0.15
     - 0.58
     - 0
     - 0
     - 0.62
   * - fs_hot
     - -67.0
     - 0.12
     - 0.63
     - 0
     - 0
     - 0.87
   * - ff_hot_low
     - -73.6
     - 0.15
     - 0.31
     - 0
     - 0
     - 0.61

Nothing failed at the crossings, so no case was kept as a row. The sweep ran no mismatch seeds
and not the count bench, whose select margin is printed only at the locked corners.

11.4 Supply Ramps
-----------------

``make ramps`` runs sweeps/ramps.toml, the startup bench from supply ramps of 1 ns, 100 ns and
1 us in /4 and /4.5 at 1.6 GHz, at ss_hot and ss_cold, outside CI. Its run on commit e03eff9 read
0 bad periods in all 12 runs. The judged window opens 10 output periods after the supply is up,
so a 1 us ramp simulates about 1.08 us of the whole macro.
