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

Status: fourth cut, every part of the specification built. The core (divider, taps, multiplexer
and output buffer) is drawn in Magic, passes DRC and LVS, and every transistor bench simulates
its extracted netlist. The Python spur model agrees with the transistors, and the test mode is
synthesisable SystemVerilog with Icarus testbenches and a routed OpenROAD block. The whole
sign-off ends in SIGNOFF OPEN for the macro and SIGNOFF PASS for the core, with two rows in
signoff/pending. The RMS phase step at ss_cold is missed by one seed of ten (4.06 ps against 4).
The own start-up row with stuck divider latches fails at ss_hot since the core was redrawn. The
last clean-clone run took 55 minutes and 48 % of the first cut's CPU time, over the run
budget, although each run costs about a quarter less than before on the same machine (section
3). Section 2 lists every row with its status, and doc/datasheet.rst has the details.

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
02beeba with an empty HOME (2026-12-21), which exited 0. The run of 4e05e76 before it, on
the same decks and netlists, gave the same figures. Every transistor
bench simulates the drawn core extracted (capacitance only) with every other block as its
schematic. signoff labels these figures "on the schematic" because the cells outside the core
are schematics, and the run folders' netlists hold the extracted core. Typical is the tt corner,
and worst is the worst value over the four corners (tt; ss at 1.71 V and 85 C; ss at 1.71 V and
-20 C; ff at 1.89 V and -20 C) and, where the row has them, both input frequencies, both
fractional ratios and ten mismatch seeds. doc/datasheet.rst has the full tables and plots.

| Row              | Limit            | Typical          | Worst            | Status   |
|:-----------------|:-----------------|:-----------------|:-----------------|:---------|
| function_tt      | 0 edges          | 0 (1.0 and 1.6 GHz) | tt only       | met, extracted core |
| edge_count       | 0 edges          | 0                | 0                | met, extracted core |
| defined_change   | 0 periods        | 0                | 0                | met, extracted core |
| min_pulse        | at least 0.4     | 2.90 to 2.91     | 2.81 (ss_cold, 1.0 GHz) | met, extracted core |
| startup          | 0 periods        | 0                | 0 (48 runs)      | met, extracted core |
| spur             | at most -40 dBc  | -51.2 (seed 1, /3.5) | -48.2 (ss_cold, seed 1, /3.5) | met, extracted core |
| spur_typical_stretch | at most -50 dBc (stretch) | -51.2 (seed 1, /3.5) | tt only | met, extracted core (stretch, gates nothing) |
| phase_steps      | at most 4 ps     | 0.85 to 2.44     | 4.06 (ss_cold, seed 2, /4.5) | pending, extracted core |
| noise_floor      | at most -145 dBc/Hz (estimate) | -151.2 | -145.8 (ss_cold) | met, extracted core (estimate) |
| supply_current   | at most 3 mA     | 2.832 mA         | tt only          | met, extracted core |
| model_agreement  | within 3 dB      | 0.002 to 0.127 dB (5 seeds) | tt only | met, model against the macro with the extracted core |
| test_bench       | 0 failed checks  | 0 (1953 cases)   | one run          | met, Icarus, RTL with routed crossing delays |
| test_modes       | 3 modes          | 3                | one run          | met, Icarus |
| test_reset       | 0 unknown bits   | 0                | one run          | met, Icarus |
| test_setup_slack | at least 0 ns    | 0.1083 (slow corner) | one run      | met, OpenROAD |
| test_hold_slack  | at least 0 ns    | 0.0706 (fast corner) | one run      | met, OpenROAD |
| test_route       | 0 violations     | 0                | one run          | met, OpenROAD |
| startup_adjacent_hold (own) | 0 periods | 0              | 0 (4 runs, 1.6 GHz) | met, extracted core |
| startup_stuck_divider (own) | 0 periods | 0              | 16 (ss_hot, 1.6 GHz) | pending, extracted core |
| phase_steps_nominal (own) | at most 1 ps | 0.23          | 0.46 (ss_hot)    | met, extracted core |
| fall_steps_nominal (own)  | at most 1 ps | 0.25          | 0.25 (tt)        | met, extracted core |
| rotation_periods (own)    | 0 periods | 0                | 0 (4 runs, 1.0 GHz) | met, extracted core |
| model_spur_nominal (own)  | at most -55 dBc | -73.7      | -69.7 (ss_hot)   | met, model on the extracted core's delays |
| phase_cap_spread (own, core.toml) | at most 1 % | 0.02 % | layout, no corner | met, extracted |

The phase-step row is missed at ss_cold by seed 2 alone (4.05 ps in /3.5, 4.06 ps in /4.5); the
other 78 runs read 0.55 to 3.76 ps. Redrawing the core in wider fingers brought ss_cold from 2.50
to 6.30 ps down to 2.00 to 4.51 ps, and narrower phase inverters with stronger clock drivers
brought it to the present figures at 2.83 mA (doc/design_failures.rst, failure 13). A stronger
latch nMOS side met ss_cold in most seeds but held the stuck divider state (failure 22). The worst
spur per corner, over ten seeds, is -51.2 dBc at tt, -52.4 dBc at ss_hot, -48.2 dBc at ss_cold and -51.4 dBc at ff_cold, so the aim of -45 dBc at every corner and the
-50 dBc stretch at tt are met.

The own row startup_stuck_divider fails at ss_hot: started with every divider latch's outputs
equal, the divider stays stuck. The core drawn before the fingers were cut passed it at every
corner and the redrawn core with the old sizes fails it too, so the cause lies in the layout,
and it was not found (failure 23).

The test logic launches each end of its window twice, half a Q0 period apart, through two
synchronisers with a count each, and takes the count that is exact, because an OUTT edge can sit
in the aperture of only one of them. Its testbench swept the Q0 to OUTT phase with the routed
delays in 1796 cases and read the exact count in all, 25 of them from the late launch
(doc/testmode.rst, doc/logic_bench.md). A reading of the change by a reviewer with no part in it
found that a part whose phase lies in one launch's aperture can still pass a single dropped or
added edge, which the single-launch crossing could as well, and that fix was not built
(doc/design_review.rst, case T1).

The count bench also prints the least select margin to the safe window (112.2 ps, ff_cold at
1.0 GHz; 173.7 ps at tt) and the ring's settling margin (441.6 ps, ss_cold at 1.6 GHz; 647.0 ps
at tt). `make testwindow` runs one test window of the transistor macro (extracted core) in /4.5
at 1.0 GHz and tt, with the test logic's RTL in Icarus reading the macro's buffered Q0, OUTT and
mode bits through ngspice's d_cosim. Its run on the single-launch test logic of commit d1a62f0
counted 448 edges, with TPASS and TDONE high (TDONE at 2.116 us), and took 87 minutes of one
core on a shared machine. It was not run again with the present two-launch logic.

## 3. Run Time

The clean-clone run above took 55 minutes of wall time (3349 s) and 400.3 CPU minutes on 8
cores, as .ci/run printed at its end, against the first cut's recorded 830 CPU minutes on a
machine of the same kind. That is 48 %, so the run misses the budget of 40 % and 45 minutes. No
run took over 20 minutes (the longest, count at ff_cold and 1.0 GHz, took 16.9). The run of
4e05e76 just before it, identical but for signoff/pending, took 55 minutes and 402.0 CPU minutes.

Two changes made each run cheaper, and both were measured side by side on this machine:

- Every transient deck sets ngspice's device bypass. Count at ff_cold and 1.6 GHz on the same
  core took 727 s instead of 904 s, and the spur runs at ss_cold moved by at most 0.01 dB and
  0.02 ps.
- The core is drawn in fewer, wider fingers (doc/datasheet.rst, section 10), so its extracted
  netlist holds 169 transistors instead of 330, and a whole-macro run 936 instead of 1097.

Two mismatch spur runs at ss_cold, started at the same moment, took 99.3 s on 824c660 (the last
landed design) and 73.6 s on the present one, 26 % less. The whole run did not fall with them,
because the machine ran each job slower than on the day of the last recorded run: count took
97.6 minutes in all here against 93.8 minutes for the slower design then. The machine's
speed per run has moved by 20 to 30 % between clean-clone runs for a reason not found, so a
budget met on one day is not met on another, and the figures of one run compare only with runs
made beside them. The table gives each bench's runs and minutes in the run above, taken from its
run folders (each run is one ngspice process on one core, 8 at a time). The first cut's minutes
are those of "AWAROT Architecture", section 8.1, measured on the slower of two machines of this
kind (1,435 CPU minutes in all, against 830 on the recorded one), and were not measured again
here.

| Bench   | Runs | Minutes | Longest run (min) | First cut, minutes on the slower machine |
|:--------|-----:|--------:|------------------:|-----------------------------------------:|
| startup |   56 |   112.0 |               3.2 |                                      440 |
| spur    |   80 |   108.2 |               1.8 |                                      630 |
| count   |    8 |    97.6 |              16.9 |              350 (one run stopped at 60) |
| model   |    5 |    38.8 |               8.0 |                               not listed |
| periods |    4 |     9.4 |               2.4 |                               not listed |
| phases  |    4 |     8.3 |               2.2 |                               not listed |
| noise   |    4 |     6.6 |               3.6 |                            15 with power |
| flow    |    1 |     3.7 |               3.7 |                               not listed |
| logic   |    1 |     2.5 |               2.5 |                               not listed |
| power   |    1 |     1.6 |               1.6 |                               with noise |

The planted faults took 296 s of wall time (late_select reruns rotation_periods at every
corner, receiver_short_l the phases bench, short_window the logic bench), and signoff/core.toml
with its fault under a minute. Each whole-macro run with mismatch still spends about half a
minute on set-up, because every kit transistor copies its model bins, so fewer transistors
remain the way to a run within the budget.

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
