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

All figures below come from one run of the whole sign-off, `signoff run` on both configurations
in a fresh clone of commit bac753a with an empty HOME (.ci/run, 2026-12-21), with the drawn core
extracted (capacitance only) in every bench except noise, whose path is built from the leaf
schematics with estimated wire loads. signoff labels these figures "on the schematic" because
the cells outside the core are schematics. The run folders' netlists hold the extracted core and
none of its former wire-load estimates. Typical is the tt corner, and worst is the worst value over
the four corners (tt; ss at 1.71 V and 85 C; ss at 1.71 V and -20 C; ff at 1.89 V and -20 C) and,
where the row has them, both input frequencies, both fractional ratios and ten mismatch seeds. Rows
marked pending stand in signoff/pending with their reason.

| Row              | Limit            | Typical          | Worst            | Status   |
|:-----------------|:-----------------|:-----------------|:-----------------|:---------|
| function_tt      | 0 edges          | 0 (1.0 and 1.6 GHz) | tt only       | met, extracted core |
| edge_count       | 0 edges          | 0                | 0                | met, extracted core |
| defined_change   | 0 periods        | 0                | 0                | met, extracted core |
| min_pulse        | at least 0.4     | 2.91             | 2.82 (ss_cold, 1.0 GHz) | met, extracted core |
| startup          | 0 periods        | 0                | 0 (48 runs)      | met, extracted core |
| spur             | at most -40 dBc  | -46.1 (seed 1, /3.5) | -43.4 (ss_cold, seed 1, /3.5) | met, extracted core |
| spur_typical_stretch | at most -50 dBc (stretch) | -46.1 (seed 1, /3.5) | tt only | missed, extracted core (stretch, gates nothing) |
| phase_steps      | at most 4 ps     | 3.37 (seed 3)    | 6.30 (ss_cold, seed 3, /3.5) | pending, extracted core |
| noise_floor      | at most -145 dBc/Hz (estimate) | -154.6 | -149.5 (ss_cold) | met, schematic path |
| supply_current   | at most 3 mA     | 2.80 mA          | tt only          | met, extracted core |
| model_agreement  | within 3 dB      | 0.011 to 0.065 dB (5 seeds) | tt only | met, model against the macro with the extracted core (section 8.4) |
| test_bench, test_modes, test_reset | 0 failures, 3 modes, 0 unknown bits | none | none | pending, the test logic is not built |
| test_setup_slack, test_hold_slack, test_route | no negative slack, 0 violations | none | none | pending, the test logic is not built |
| startup_adjacent_hold (own) | 0 periods | 0              | 0 (8 runs)       | met, extracted core |
| startup_stuck_divider (own) | 0 periods | 0              | 0 (8 runs)       | met, extracted core |
| phase_steps_nominal (own) | at most 1 ps | 0.12          | 0.42 (ss_cold)   | met, extracted core |
| fall_steps_nominal (own)  | at most 1 ps | 0.08          | 0.28 (ss_hot)    | met, extracted core |
| rotation_periods (own)    | 0 periods | 0                | 0 (8 runs)       | met, extracted core |
| model_spur_nominal (own)  | at most -55 dBc | -79.0      | -68.6 (ss_hot)   | met, model on the extracted core's delays |
| phase_cap_spread (own, core.toml) | at most 1 % | 0.02 % | layout, no corner | met, extracted |

The phase-step row is missed at two corners. Over the ten seeds it reads 2.50 to 6.30 ps at
ss_cold (five seeds over 4 ps in each ratio) and 1.88 to 5.41 ps at ss_hot (two over), against
1.16 to 3.37 ps at tt and 0.89 to 2.80 ps at ff_cold. The same core without its wiring gave 1.4 to
3.2 ps at ss_cold. The core's wiring (about 44 fF on each latch output, 39 fF on each clock and
33 fF on X) slows every phase edge by about 200 ps at ss_cold, and each device's mismatch moves
its edge in proportion. Five changes of the latch, pass gates and clock drivers were tried
(doc/design_failures.rst, failure 13). Each one that brings all ten seeds under 4 ps draws more
than the 3 mA allowed at tt, so the row stays pending until a more compact core cuts the wiring.

The worst spur per corner, over ten seeds, is -46.1 dBc at tt, -46.1 dBc at ss_hot, -43.4 dBc
at ss_cold and -47.2 dBc at ff_cold, all in /3.5 (the /4.5 figures lie 1.6 to 3.0 dB lower). The
first cut's figure, rebuilt from both edges, was -43.7 dBc at ss_cold and -49.1 dBc at tt. The
falling edges now match the rising ones, but the drawn core's slower edges took back most of the
gain, and the aim of -45 dBc at every corner is missed at ss_cold. The line at f_out/2, an
even-odd pattern from the CK and CKB paths, is the worst in 25 of the 80 runs, more often than
any other.

The count bench also prints the least select margin to the safe window (108.6 ps, ff_cold at
1.0 GHz; 170.8 ps at tt) and the ring's settling margin (426 ps, ss_cold at 1.6 GHz; 654 ps at
tt). Its post script places each mode change by the OUTT edges that sample the mode pins, which
lag OUT by 113 ps (ff_cold) to 184 ps (ss_cold) in the drawn core.

The figures below show the output periods through the count bench's four segments and the spurs
of the typical corner's seeds, written by tools/plots.py from the run folders of the same run.

![Output periods of the count bench](doc/img/count_periods.png)

![Spurs at the typical corner](doc/img/spurs_tt.png)

## 3. Run Time

The clean-clone run above took 37 minutes of wall time (2270 s) and 287.7 CPU minutes on 8
cores, as .ci/run printed at its end. The first cut's recorded run took about 830 CPU minutes on
a machine of the same kind (104 minutes of wall time), so the run now costs 35 % of it, within
the budget of 40 %. The longest single run is count at ff_cold and 1.0 GHz, 11.6 minutes. The
main changes are the transistor count (847 against 1292), KLU in every transient deck, spur and
power runs of 3 settling periods and one rotation cycle, startup judged from the 10th period, and
a last count segment of 12 periods. A run with two cycles at tt showed that one cycle holds the
whole spur answer (section 8).

The table gives each bench's runs and minutes in that run, taken from its run folders (each run
is one ngspice process on one core, 8 at a time).

| Bench   | Runs | Minutes | Longest run (min) |
|:--------|-----:|--------:|------------------:|
| count   |    8 |    64.0 |              11.6 |
| startup |   64 |    86.1 |               2.2 |
| spur    |   80 |    98.0 |               1.7 |
| periods |    8 |    15.0 |               2.4 |
| phases  |    4 |     4.8 |               1.2 |
| power, noise | 5 |   3.4 |               1.9 |

The late_select fault reruns rotation_periods at every corner (164 s of wall time), and
signoff/core.toml with its fault takes under a minute.

One run of each bench at ff_cold was also timed alone on this machine, before (commit b449dbc)
and after the changes (commit 1b80ca9, the first drawn core, whose wiring differs little from
the final one). The table gives the CPU seconds of each.

| Bench at ff_cold                 | Before (s) | After (s) |
|:---------------------------------|-----------:|----------:|
| count, 1.6 GHz                   |       1535 |       528 |
| count, 1.0 GHz                   | about 2700 (the recorded run) | 555 |
| startup, start 0, 1.6 GHz        |        240 |       120 |
| spur, one seed, /3.5             |        234 |        79 |
| power                            |        259 |        69 |
| noise                            |        222 |       105 |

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
| `make testwindow` | runs one test window on the transistor macro with the test logic's RTL in Icarus (sweeps/testwindow.toml, about half an hour) |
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
