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

Status: third cut, every part of the specification built. The core (divider, taps, multiplexer
and output buffer) is drawn in Magic, passes DRC and LVS, and every transistor bench simulates
its extracted netlist. The Python spur model agrees with the transistors, and the test mode is
synthesisable SystemVerilog with Icarus testbenches and a routed OpenROAD block. Three rows stand
in signoff/pending: the RMS phase step at the slow corners, and the test bench's rows, whose
listed cases put an OUTT edge exactly on the test logic's synchroniser. Section 2 lists every
row with its status, and doc/datasheet.rst has the details.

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
cd5a42c with an empty HOME (2026-12-21). The noise floor at ff_cold timed out in that run, and
a single run of the repaired noise deck read -155.7 dBc/Hz there (section 3). Every transistor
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
| min_pulse        | at least 0.4     | 2.92             | 2.82 (ss_cold, 1.0 GHz) | met, extracted core |
| startup          | 0 periods        | 0                | 0 (48 runs)      | met, extracted core |
| spur             | at most -40 dBc  | -46.1 (seed 1, /3.5) | -43.4 (ss_cold, seed 1, /3.5) | met, extracted core |
| spur_typical_stretch | at most -50 dBc (stretch) | -46.1 (seed 1, /3.5) | tt only | missed, extracted core (stretch, gates nothing) |
| phase_steps      | at most 4 ps     | 1.16 to 3.37     | 6.30 (ss_cold, seed 3, /3.5) | pending, extracted core |
| noise_floor      | at most -145 dBc/Hz (estimate) | -151.3 | -146.7 (ss_cold); ff_cold stopped in that run, -155.7 in a single run after the repair | met at three corners, extracted core (estimate) |
| supply_current   | at most 3 mA     | 2.825 mA         | tt only          | met, extracted core |
| model_agreement  | within 3 dB      | 0.009 to 0.067 dB (5 seeds) | tt only | met, model against the macro with the extracted core |
| test_bench       | 0 failed checks  | 40               | one run          | pending, Icarus (20 listed cases at the synchroniser's sampling instant) |
| test_modes       | 3 modes          | 0                | one run          | pending, for the same cases |
| test_reset       | 0 unknown bits   | 0                | one run          | met, Icarus |
| test_setup_slack | at least 0 ns    | 0.2125 (slow corner) | one run      | met, OpenROAD |
| test_hold_slack  | at least 0 ns    | 0.0541 (fast corner) | one run      | met, OpenROAD |
| test_route       | 0 violations     | 0                | one run          | met, OpenROAD |
| startup_adjacent_hold (own) | 0 periods | 0              | 0 (8 runs)       | met, extracted core |
| startup_stuck_divider (own) | 0 periods | 0              | 0 (8 runs)       | met, extracted core |
| phase_steps_nominal (own) | at most 1 ps | 0.12          | 0.42 (ss_cold)   | met, extracted core |
| fall_steps_nominal (own)  | at most 1 ps | 0.08          | 0.28 (ss_hot)    | met, extracted core |
| rotation_periods (own)    | 0 periods | 0                | 0 (8 runs)       | met, extracted core |
| model_spur_nominal (own)  | at most -55 dBc | -79.0      | -68.6 (ss_hot)   | met, model on the extracted core's delays |
| phase_cap_spread (own, core.toml) | at most 1 % | 0.02 % | layout, no corner | met, extracted |

The phase-step row is missed at the slow corners: 2.50 to 6.30 ps at ss_cold (five seeds over
4 ps in each ratio) and 1.88 to 5.41 ps at ss_hot (two over), against 1.16 to 3.37 ps at tt and
0.89 to 2.80 ps at ff_cold. Studies on the drawn core's netlist (doc/design_failures.rst, failure
13) show that the latch's nMOS pair at 8 um and tail at 16 um meet the row at both slow corners
but draw 3.02 mA at tt, and that about 9 fF less wire on each latch output and 10 fF less on each
clock bring that under 3 mA. The next step is a floorplan with the latch rows turned towards the
centre. The worst spur per corner, over ten seeds, is -43.4 dBc at ss_cold, -46.1 dBc at tt and
ss_hot and -47.2 dBc at ff_cold, so the aim of -45 dBc at every corner and the -50 dBc stretch at
tt are missed for the same cause.

The test bench's two rows stand pending because of 20 listed cases of its sweep of the Q0 to
OUTT phase with the routed delays. Each puts an OUTT edge exactly on the test logic's
synchroniser sampling instant, with 0.6 ps of jitter drawn separately at the window's opening
and close, and reads one count off. Every case 2 ps or more from such a point reads the exact
count (doc/testmode.rst, doc/logic_bench.md). The planted fault short_window aims at test_modes
and is pending with it.

The count bench also prints the least select margin to the safe window (121.3 ps, ff_cold at
1.0 GHz; 168.8 ps at tt) and the ring's settling margin (424 ps, ss_cold at 1.6 GHz; 647 ps at
tt). `make testwindow` runs one test window of the transistor macro (extracted core) in /4.5 at
1.0 GHz and tt, with the test logic's RTL in Icarus reading the macro's buffered Q0, OUTT and mode
bits through ngspice's d_cosim. Its run on the test logic of commit d1a62f0 counted 448 edges,
with TPASS and TDONE high (TDONE at 2.116 us), and took 87 minutes of one core on a shared
machine.

## 3. Run Time

The clean-clone run above took 52 minutes of wall time (3141 s) and 343.4 CPU minutes on 8
cores, as .ci/run printed at its end, against the first cut's recorded 830 CPU minutes on a
machine of the same kind. That is 41 %, over the budget of 40 % and the 45 minutes of wall time.
Two things added to it. The noise bench at ff_cold ran its full 10 minutes and was stopped,
because the copies of the core in its deck had no start point for their dividers and Newton
needed gmin stepping at every point of the threshold sweeps; its deck now sets one (.nodeset)
and sweeps fewer points, and its ff_cold deck then ran in 3.6 minutes on one core and read
-155.7 dBc/Hz (a single run of plain ngspice outside sign-off). Run through `signoff sim`, the
same deck at ff_cold still needed gmin stepping at most sweep points and had finished one of its
six sweeps after 4 minutes, so the bench's limit is now 30 minutes, over the budget's 20 for a
single run. The cause of the difference was not found. The sweeps were then cut to half their
points again, which was run at tt only (-151.3 dBc/Hz, unchanged). And a co-simulation of `make testwindow` shared one of the eight cores
for the whole run. The table gives each bench's runs and minutes in that run, taken from its run
folders (each run is one ngspice process on one core, 8 at a time).

| Bench   | Runs | Minutes | Longest run (min) |
|:--------|-----:|--------:|------------------:|
| count   |    8 |    79.3 |              14.2 |
| startup |   64 |   106.1 |               2.7 |
| spur    |   80 |   101.0 |               1.9 |
| model   |    5 |    26.8 |               5.7 |
| noise   |    4 |    29.1 |               9.9 (stopped) |
| periods |    8 |     8.7 |               1.5 |
| phases  |    4 |     4.6 |               1.2 |
| power   |    1 |     1.3 |               1.3 |
| flow    |    1 |     1.9 |               1.9 |
| logic   |    1 |     0.8 |               0.8 |

The planted faults took 372 s of wall time (late_select reruns rotation_periods at every corner,
receiver_short_l the phases bench, short_window the logic bench), and signoff/core.toml with its
fault under a minute. The previous clean-clone run, of commit bac753a, took 287.7 CPU minutes
and 37 minutes of wall time before the model, the test logic, the flow and the extracted noise
bench were added.

## 4. Getting Started

The project needs ngspice (with XSPICE and its Icarus bridge for `make testwindow`), xschem,
Magic, netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with the stock flow in $FLOW_HOME, Python 3
with NumPy, matplotlib and pytest, the SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off
command installed on the design machines.
Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the pending list in signoff/pending.

A first look at the macro takes under a minute on one core. `make demo` runs the rotation bench
in /4.5 at 1.6 GHz and tt, with nominal devices and the extracted core, and prints the output
period, the spurs, the RMS phase step and the supply current.

```
make demo
```

The tests of the measurement code and the model pass with `make test`. `make signoff` runs the
whole sign-off of the macro, every bench at every corner. CI (.ci/run) installs what it uses,
builds the netlists and the layout, runs `make test` and then `signoff run` on each configuration
in signoff/, and prints its wall and CPU minutes.

The other targets are listed below.

| Target            | What it does                                                                 |
|:------------------|:-----------------------------------------------------------------------------|
| `make layout`     | draws the core in Magic (build/layout/core.gds)                              |
| `make layout-plot`| writes doc/img/core_layout.png                                               |
| `make logic`      | runs the test logic's Icarus testbenches (the logic bench)                   |
| `make flow`       | runs the test logic through the stock OpenROAD flow and times it              |
| `make spectrum`   | writes the model's spectrum of a long edge train (doc/img/spectrum_tt.png)    |
| `make crossed`    | runs the short block benches at the crossed corners (sweeps/crossed.toml)    |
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
