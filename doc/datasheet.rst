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
- No reset pin: the divider and the ring counter start by themselves from any state
- Worst fractional spur below -40 dBc at every corner over ten mismatch seeds (extracted core)
- Drawn core (divider, taps, multiplexer, output buffer) of 98.6 by 98.6 um, DRC clean and LVS
  matched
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

5. Electrical Characteristics
=============================

The tables give every row of the sign-off with its limit, the typical figure (the tt corner,
over its seeds where the row has them), the worst figure over the corners, input frequencies,
ratios and seeds, and the netlist that the figure comes from. Every transistor figure is taken
with the drawn core extracted (capacitance only) and every other block as its schematic with
junction areas and estimated wire loads. The noise floor is an estimate from .noise, because
ngspice has no periodic noise analysis. A row marked missed stands in signoff/pending with its
reason, and a stretch row gates nothing.

.. results begin
.. results end

The phase-step row is missed at the slow corners. The core's wiring (about 44 fF on each latch
output, 39 fF on each clock and 40 fF on X at tt) slows every phase edge, and each device's
mismatch moves its edge in proportion. Five changes of the latch, the pass gates and the clock
drivers were tried (doc/design_failures.rst, failure 13), and each one that brings all ten seeds
under 4 ps draws more than the 3 mA allowed at tt. A more compact core comes next.

The figure below shows the worst spur of every seed at each corner, and the one after it the RMS
phase step. Both come from the spur bench (transistors, extracted core).

.. image:: img/spurs_corners.png

.. image:: img/steps_corners.png

6. Mode Changes and Start-Up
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
among 16 periods from the 10th. A watchdog in the Q0 domain loads R0 when OUTT holds one level for
one Q0 period (four to eight input periods), and a one-hot check on OUTT's falling edge repairs
a ring with two bits set at its next shift.

7. Spur Model
=============

model/awarot_model.py predicts the spurs at m f_out/8 (m = 1 to 7) from the eight rising and
eight falling per-phase delays. It builds one rotation cycle of OUT from the delays and takes
the sidebands of the square wave rebuilt from all its edges, as the spur bench does with the
transistor edges. The phases bench gives the delays of the input buffer and the extracted core
with the selection held at each phase, and the model bench gives them from the whole macro held
in /4 at each ring position, in the same ngspice run as the macro's own rotation in /3.5 and
/4.5. The figure compares the model's worst spur with the transistors' for each seed at tt.

.. image:: img/model_agreement.png

Long records use the model. `make spectrum` writes the spectrum of a long edge train with the
measured delays and the noise floor's jitter.

8. Test Mode
============

The test logic (rtl/testmode.sv) counts the rising edges of OUTT over a window of 504 Q0 cycles
(2016 input cycles) and compares the count with 504 (/4), 576 (/3.5) or 448 (/4.5). The window
opens 8 Q0 cycles after a synchronised TEST edge. TEST low resets the logic asynchronously, and
TEST must stay high until the result is read. doc/testmode.rst describes the logic and its flow,
and doc/logic_bench.md its testbenches.

9. Layout
=========

The core is drawn by one Magic Tcl script, layout/core.tcl (`make layout`), from the kit's device
generators, placed and wired by explicit coordinates. The four latches sit in a 2x2 square as
mirror images of one quadrant, so that every matched device has one gate orientation. The CK
latches are on one diagonal and the CKB latches on the other, both clocks fed from the centre by
equal branches, and dummies close every device row. Each ring link runs as a pair of metal4
wires with a grounded shield between them. The eight pass gates sit round a short X at the
centre with outbuf beside it, and every phase net has the same length, layer and neighbours.

.. image:: img/core_layout.png

The core passes Magic's full DRC and the kit's KLayout deck, and LVS matches (signoff/core.toml).
Only capacitance is extracted. The table gives the extracted capacitance of the matched nets
(tools/core_caps.py, typical corner), each net's total to every other net.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Nets
     - Mean (fF)
     - Largest deviation from the mean
   * - D0..D3, D0B..D3B (latch outputs)
     - 43.885
     - 0.28 %
   * - CK, CKB
     - 38.783
     - 0.00 %
   * - P0..P7
     - 20.537
     - 0.02 %
   * - Q0..Q7
     - 1.945
     - 0.00 %

The views of the core are the layout script, the extracted netlist that `signoff run` writes into
each run folder, and the LVS netlist build/netlists/core_lvs.spice. The test logic is a separate
routed block (build/flow).
