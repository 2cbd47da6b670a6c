# AWAROT

AWAROT is a fractional-divider hard macro for radio chips in SKY130 at 1.8 V. A radio core's
LC DCO drives it at 1.0 to 1.6 GHz, and it divides by 4, 4.5 or 3.5, so that the DCO can sit a
fractional step away from the carrier and from the other cores' oscillators. The divider is a
phase rotator after "Toward Solving Multichannel RF-SoC Integration Issues Through Digital
Fractional Division" (IEEE TVLSI, 2016), Section IV. A divide-by-4 gives eight phases half an
input period apart, and a pass-gate multiplexer passes one phase per output period. Holding the
selection gives /4, moving it one phase later each period gives /4.5, and one phase earlier gives
/3.5. The feed-forward path holds only the input buffer, one latch, one pass gate and the output
buffer. All selection logic is on the feedback path. The main figure is the worst fractional spur
at multiples of f_out/8, taken from both edges of OUT.

Status: fifth cut, every part of the specification built. The core (divider, taps, multiplexer
and output buffer) is drawn in Magic in half its former area, with at most 25 fF of wiring on
each latch output, clock and X, passes DRC and LVS, and every transistor bench simulates its
extracted netlist. The divider leaves every state off its cycle by itself within one output
period. The Python spur model agrees with the transistors, and the test mode is synthesisable
SystemVerilog with Icarus testbenches and a routed OpenROAD block. The whole sign-off ends in
SIGNOFF PASS for the macro and for the core, and signoff/pending is empty. The last clean-clone
run took 32 minutes and 29 % of the first cut's CPU time, within the run budget (section 3).
Section 2 lists every row with its status, and doc/datasheet.rst has the details.

## 1. Block Diagram

The feed-forward path is the top line, and the feedback path runs below it.

```
INP,INN --> inbuf --CK,CKB--> div4 --P0..P7--> mux8 --X--> outbuf --+--> OUT (50 fF)
                                |               ^                   |
                                | taps          | S0..S7, S0B..S7B  | OUTT
                                +--Q0..Q7--> retime8                |
                                |               ^ R0..R7            |
                                +--Q0------> ring8 <----------------+
                                |               ^ SHIFT, DIR        |
DIV4,UP,DN --------------------------------> modectl <--------------+
                                |               | MODE0, MODE1      |
                                +--Q0------> testmode <-------------+
                                                ^    +--> TCNT[9:0], TPASS, TDONE
TEST -------------------------------------------+
```

## 2. Results

The figures below come from one run of the whole sign-off, .ci/run in a fresh clone of commit
bd06e84 with an empty HOME (2026-12-22), which exited 0. Every transistor bench simulates the
drawn core extracted (capacitance only) with every other block as its schematic. signoff labels
these figures "on the schematic" because the cells outside the core are schematics, and the run
folders' netlists hold the extracted core. Typical is the tt corner, and worst is the worst value
over the four corners (tt; ss at 1.71 V and 85 C; ss at 1.71 V and -20 C; ff at 1.89 V and
-20 C) and, where the row has them, both input frequencies, both fractional ratios and ten
mismatch seeds. The design targets are those of the last design review, which no row locks.
doc/datasheet.rst has the full tables and plots.

| Row              | Limit            | Typical          | Worst            | Status   |
|:-----------------|:-----------------|:-----------------|:-----------------|:---------|
| function_tt      | 0 edges          | 0 (1.0 and 1.6 GHz) | tt only       | met, extracted core |
| edge_count       | 0 edges          | 0                | 0                | met, extracted core |
| defined_change   | 0 periods        | 0                | 0                | met, extracted core |
| min_pulse        | at least 0.4     | 2.76 to 2.83     | 2.61 (ss_cold, 1.6 GHz) | met, extracted core |
| startup          | 0 periods        | 0                | 0 (48 runs)      | met, extracted core |
| spur             | at most -40 dBc  | -53.0 (seed 1, /3.5) | -48.1 (ss_cold, seed 1, /3.5) | met, extracted core |
| spur_typical_stretch | at most -50 dBc (stretch) | -53.0 (seed 1, /3.5) | tt only | met, extracted core (stretch, gates nothing) |
| phase_steps (rising edges of OUT) | at most 4 ps (target 3.5) | 0.47 to 1.98 | 2.72 (ss_cold, seed 1, /3.5) | met, extracted core; falling-edge steps are larger (own row fall_steps_nominal) |
| noise_floor      | at most -145 dBc/Hz (estimate; target -146.5 at ss_cold) | -151.6 | -146.43 (ss_hot), -146.46 at ss_cold | met, extracted core (estimate) |
| supply_current   | at most 3 mA (target 2.85) | 2.648 mA | tt only        | met, extracted core |
| model_agreement  | within 3 dB      | 0.001 to 0.073 dB (5 seeds) | tt only | met, model against the macro with the extracted core |
| test_bench       | 0 failed checks  | 0 (1953 cases)   | one run          | met, Icarus, RTL with routed crossing delays |
| test_modes       | 3 modes          | 3                | one run          | met, Icarus |
| test_reset       | 0 unknown bits   | 0                | one run          | met, Icarus |
| test_setup_slack | at least 0 ns    | 0.1083 (slow corner) | one run      | met, OpenROAD |
| test_hold_slack  | at least 0 ns    | 0.0706 (fast corner) | one run      | met, OpenROAD |
| test_route       | 0 violations     | 0                | one run          | met, OpenROAD |
| startup_adjacent_hold (own) | 0 periods | 0              | 0 (4 runs, 1.6 GHz) | met, extracted core |
| startup_stuck_divider (own) | 0 periods | 0              | 0 (4 runs, 1.6 GHz) | met, extracted core |
| escape_classes (own)      | at most 8 periods | 0.24 to 0.61 | 0.75 (ss_hot, start 1) | met, input buffer and extracted core |
| escape_mismatch (own)     | at most 20 ns | ss_hot only | 1.87 (seed 7, start 1) | met, input buffer and extracted core |
| phase_steps_nominal (own) | at most 1 ps | 0.13          | 0.22 (ss_hot)    | met, extracted core |
| fall_steps_nominal (own)  | at most 1 ps | 0.45          | 0.58 (ss_hot)    | met, extracted core |
| rotation_periods (own)    | 0 periods | 0                | 0 (4 runs, 1.0 GHz) | met, extracted core |
| model_spur_nominal (own)  | at most -55 dBc | -70.2      | -66.4 (ss_hot)   | met, model on the extracted core's delays |
| phase_cap_spread (own, core.toml) | at most 1 % | 0.50 % | layout, no corner | met, extracted |

The compact core and a stronger divider latch closed both rows that stood pending before. The
phase steps read 2.72 ps at worst (ss_cold), against 4.06 ps on the first drawn core, at 2.65 mA
instead of 2.83 mA. The latch's nMOS pair is now 8 um on a 12 um tail, and its keeper, always on,
is twice as strong (pMOS 3, nMOS 1.2 um), so an equal pair is held off the rail while it tracks
and the ring's common mode reaches the switching point within about two input periods. A keeper
clocked into the hold phase was tried first and could not leave the equal state
(doc/design_failures.rst, failure 24). Started in any of the five classes of states off its
cycle, the divider leaves within 0.75 output periods at every corner and within 1.87 ns with ten
mismatch seeds at ss_hot. The plan asked for a hold that regenerates an equal pair within one
hold phase, t_cm + 8 tau within T_in/2, and this latch does not meet it. It takes two to three
hold phases through the ring instead (doc/datasheet.rst, section 7.1). The worst spur per
corner, over ten seeds, is -53.0 dBc at tt, -51.0 dBc at ss_hot, -48.1 dBc at ss_cold and
-53.1 dBc at ff_cold. The noise floor misses the design target of -146.5 dBc/Hz at ss_cold by
0.04 dB, and keeps 1.43 dB to the limit at its worst corner (ss_hot).

The supply current splits by block as the datasheet's ledger gives it (section 6.1, `make
ledger`): receiver 0.39 mA, clock drivers 0.68 mA, core 1.42 mA and the feedback path with the
test feeds 0.17 mA.

The core measures 78.44 by 78.44 um (6,153 um2, against 12,565 um2 before) and holds 195
extracted devices. Its extracted wiring is 24.2 to 24.7 fF on each latch output (within 0.91 %
of their mean), 24.7 fF on each clock, 24.9 fF on X, and the four ring links' mutual capacitances
lie within 0.66 % of each other, matched by geometry without trim plates.

Outside CI, `make crossed` ran the short block benches at six crossed corners on commit e03eff9,
the escape bench from every class among them (84 runs), and `make ramps` ran start-up from supply
ramps of 1 ns, 100 ns and 1 us at ss_hot and ss_cold (12 runs). Nothing failed in either.

The test logic launches each end of its window twice, half a Q0 period apart, through two
synchronisers with a count each, and takes the count that is exact, because an OUTT edge can sit
in the aperture of only one of them. Its testbench swept the Q0 to OUTT phase with the routed
delays in 1796 cases and read the exact count in all, 25 of them from the late launch
(doc/testmode.rst, doc/logic_bench.md). A reading of the change by a reviewer with no part in it
found that a part whose phase lies in one launch's aperture can still pass a single dropped or
added edge, which the single-launch crossing could as well, and that fix is not built yet
(doc/design_review.rst, case T1).

The count bench also prints the least select margin to the safe window (141.3 ps, ff_cold at
1.6 GHz; 203.3 ps at tt) and the ring's settling margin (529.2 ps, ss_cold at 1.6 GHz; 705.3 ps
at tt). `make testwindow` runs one test window of the transistor macro (extracted core) in /4.5
at 1.0 GHz and tt, with the test logic's RTL in Icarus reading the macro's buffered Q0, OUTT and
mode bits through ngspice's d_cosim. Its run on the single-launch test logic of commit d1a62f0
counted 448 edges, with TPASS and TDONE high (TDONE at 2.116 us), and took 87 minutes of one
core on a shared machine. It was not run again with the present logic or core.

## 3. Run Time

The clean-clone run above took 32 minutes of wall time (1950 s) and 237.7 CPU minutes on 8
cores, as .ci/run printed at its end, against the first cut's recorded 830 CPU minutes on a
machine of the same kind. That is 29 %, within the budget of 40 % and 45 minutes, and no run
took over 20 minutes (the longest, count at ff_cold and 1.0 GHz, took 13.7).

The speed of this kind of machine has moved by 20 to 30 % between clean-clone runs, so the
design's cost was also compared side by side with the last landed design, commit d1f4389, whose
clean-clone run took 43.8 minutes on the machine of the last design review, while the same
circuits (commit 02beeba) took 55 minutes here on an earlier day. Both were run at the same
moment on this machine, two processes each, from fresh builds:

| Bench run                              | d1f4389 (CPU s) | bd06e84 (CPU s) |
|:---------------------------------------|----------------:|----------------:|
| startup at ss_cold, 14 runs            |           902.8 |           816.6 |
| spur at ss_cold, 2 seeds, both ratios  |           222.0 |           222.8 |

The compact core has 195 extracted devices against 169, and the rotation runs now stop about one
output period after their last judged edge instead of two, which left the phase steps of the
runs compared unchanged to the last printed digit. The escape bench adds 40 runs of about 8 s each. The table gives each
bench's runs and minutes in the run above, taken from its run folders' file times (each run is
one ngspice process on one core, 8 at a time); periods and phases include the reruns of the
planted faults late_select and receiver_short_l. The first cut's minutes are those of "AWAROT
Architecture", section 8.1, measured on the slower of two machines of this kind (1,435 CPU
minutes in all, against 830 on the recorded one), and were not measured again here.

| Bench   | Runs | Minutes | Longest run (min) | First cut, minutes on the slower machine |
|:--------|-----:|--------:|------------------:|-----------------------------------------:|
| startup |   56 |    63.9 |               2.2 |                                      440 |
| count   |    8 |    62.3 |              13.7 |              350 (one run stopped at 60) |
| spur    |   80 |    56.5 |               0.9 |                                      630 |
| model   |    5 |    20.1 |               4.1 |                               not listed |
| periods |    8 |    11.6 |               1.5 |                               not listed |
| phases  |    8 |     8.3 |               1.1 |                               not listed |
| escape  |   40 |     5.1 |               0.2 |                               not listed |
| noise   |    4 |     2.4 |               0.8 |                            15 with power |
| flow    |    1 |     1.7 |               1.7 |                               not listed |
| logic   |    1 |     1.2 |               1.2 |                               not listed |
| power   |    1 |     0.6 |               0.6 |                               with noise |

The planted faults took 182 s of wall time, and signoff/core.toml with its fault under a minute.
A whole-macro spur run with mismatch spends about 3 s on set-up (1.5 s of it expanding the kit's
subcircuits) and the rest in analysis, so the number of devices and time points set the cost.

## 4. Getting Started

The project needs ngspice (with XSPICE and its Icarus bridge for `make testwindow`), xschem,
Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the stock flow in $FLOW_HOME, Python 3
with NumPy, matplotlib and pytest, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off
command installed on the design machines.
Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the pending list in signoff/pending.

A first look at the macro takes under a minute on one core, from a fresh clone. `make demo`
builds the leaf netlists and draws the core where they are missing, runs the rotation bench in
/4.5 at 1.6 GHz and tt, with nominal devices and the extracted core, and prints the output
period, the spurs, the RMS phase step and the supply current.

```
make demo
```

The tests of the measurement code and the model pass with `make test`. `make signoff` runs the
whole sign-off of the macro, every bench at every corner. CI (.ci/run) installs what it uses,
runs `make demo` on its clean clone, runs `make test` and then `signoff run` on each
configuration in signoff/, and prints its wall and CPU minutes.

The other targets are listed below.

| Target            | What it does                                                                 |
|:------------------|:-----------------------------------------------------------------------------|
| `make layout`     | draws the core in Magic (build/layout/core.gds)                              |
| `make layout-plot`| writes doc/img/core_layout.png                                               |
| `make logic`      | runs the test logic's Icarus testbenches (the logic bench)                   |
| `make flow`       | runs the test logic through the stock OpenROAD flow and times it              |
| `make spectrum`   | writes the model's spectrum of a long edge train (doc/img/spectrum_tt.png)    |
| `make crossed`    | runs the short block benches at the crossed corners (sweeps/crossed.toml)    |
| `make ramps`      | runs start-up from supply ramps of 1 ns, 100 ns and 1 us at ss_hot and ss_cold (sweeps/ramps.toml) |
| `make ledger`     | splits the supply current at tt by block (sweeps/ledger.toml)                 |
| `make testwindow` | runs one test window on the transistor macro with the test logic's RTL in Icarus (sweeps/testwindow.toml, about 90 minutes) |
| `make cycles`     | checks that one rotation cycle holds the whole spur answer                   |
| `make datasheet`  | writes the datasheet's plots and result tables from the last sign-off run     |

## 5. Documents

- doc/datasheet.rst, the datasheet: pins, operating conditions, blocks, every row's figures over
  the corners, mode changes and start-up, the spur model, the test mode, the layout and the
  benches, own rows, planted faults and crossed corners behind the figures.
- doc/testmode.rst, the test logic and its OpenROAD flow, and doc/logic_bench.md, its Icarus
  testbenches.
- doc/design_review.rst, the failing cases found in the plan and in the first cut, with their
  fixes and the runs that cover them.
- doc/design_failures.rst, failures met while designing, with cause and fix.

## 6. References

- S. A. R. Ahmadi Mehr, M. Tohidian, R. B. Staszewski, "Toward Solving Multichannel RF-SoC
  Integration Issues Through Digital Fractional Division", IEEE Trans. VLSI Systems, vol. 24,
  no. 3, 2016. Section IV (the edge rotator) and Section IV-A (mismatch and spurs).
- I. Bashir, R. B. Staszewski, P. T. Balsara, "Numerical Model of an Injection-Locked Wideband
  Frequency Modulator for Polar Transmitters", IEEE Trans. Microwave Theory and Techniques,
  vol. 65, no. 5, 2017. Section V (the time-stamp model), after which the spur model is built.
