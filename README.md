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

Status: second cut. The core (divider, taps, multiplexer and output buffer) is drawn in Magic,
passes DRC and LVS, and every bench of the macro simulates its extracted netlist. The feedback
logic is in own compact cells, and the whole sign-off run fits its budget. The test mode, the
Python spur model and two of the four planted faults are not built yet. Section 5 lists every
row with its status, and signoff/pending holds what is open.

## 1. Block Diagram

The feed-forward path is the top line, and the feedback path runs below it.

```
INP,INN --> inbuf --CK,CKB--> div4 --P0..P7--> mux8 --X--> outbuf --+--> OUT (50 fF)
                                |               ^                   |
                                | taps          | S0..S7, S0B..S7B  | OUTT
                                +--Q0..Q7--> retime8                |
                                |               ^ R0..R7            |
                                +--Q0------> ring8 <----------------+
                                                ^ SHIFT, DIR        |
DIV4,UP,DN --------------------------------> modectl <--------------+
```

## 2. Pins

The macro has the pins below. The test-mode pins of the specification (TEST, TCNT, TPASS, TDONE)
come with the test logic, which is not built yet.

| Pin      | Direction | Description                                                          |
|:---------|:----------|:---------------------------------------------------------------------|
| VDD, VSS | supply    | 1.80 V, 1.71 to 1.89 V, -20 to 85 C                                  |
| INP, INN | input     | clock, 1.0 to 1.6 GHz, sine of 1.0 Vpp per side about 0.9 V, 50 ohm  |
| DIV4     | input     | /4 when high, whatever UP and DN are                                 |
| UP       | input     | /4.5 when high alone                                                 |
| DN       | input     | /3.5 when high alone                                                 |
| OUT      | output    | divided clock, rail to rail into 50 fF                               |

UP and DN high together, or all three mode pins low, select /4. The mode pins are asynchronous.
They are sampled together on the rising edge of OUTT, and a new code is taken only when two
samples in a row agree. With s the first OUTT rising edge that samples the new pins, the first
output period of the new length is period s + 3.

## 3. Blocks

Each block is one file. Leaf cells are xschem schematics in xschem/, the sources a designer
edits, with the reason for each size written beside its device. `make netlists` turns them into
SPICE, and the blocks above them are hand-written SPICE in spice/. The macro flattens to 847
transistors (1292 in the first cut).

The table lists the blocks with their main sizes (W/L in um, L = 0.15 where not given) and
their transistor counts.

| Block   | Leaf cells                     | Function and sizes                                                                                    | Transistors |
|:--------|:-------------------------------|:------------------------------------------------------------------------------------------------------|------------:|
| inbuf   | receiver, clock_driver         | one inverter per side (n 10/0.3, p 12) with a weak cross-coupled pair (p 2, n 1), drivers n 6, p 12    | 12 |
| div4    | latch                          | four complementary clocked latches in a Johnson ring: nMOS tail 8 and pair 4, pMOS tail 24 and pair 12 on the opposite clock, keeper p 2, n 0.8, phase inverters p 30, n 13 | 56 |
| mux8    | pass_gate                      | eight complementary pass gates onto X, n 4, p 8                                                        | 16 |
| outbuf  | output_driver, feedback_driver | X to OUT through 4/8 and 6/12 into 50 fF, X to OUTT through 0.5/1 and 1.5/3                            | 8 |
| core    | tap                            | div4, eight taps (n 1, p 2, Q(k) driven by P(k+4)), mux8 and outbuf, drawn and extracted               | 96 |
| retime8 | retimer                        | static flip-flop k clocked by Q(k+5) that drives S(k) and SB(k) itself                                 | 184 |
| ring8   | flop, mux3, level_latch, gates | one-hot ring of flip-flops on OUTT (bit 0 stored inverted), one-hot check held from OUTT's falling edge, watchdog in the Q0 domain | 383 |
| modectl | flop, mux2, gates              | one sampling rank for DIV4, UP, DN on OUTT, agreement of two samples, mode register and decode         | 172 |

The latch drives both of its outputs on every transparent phase: the nMOS pair pulls one down
while the pMOS pair, on a tail clocked by the opposite clock, pulls the other up. Every phase
edge, rising or falling, is therefore driven, and the falling edges match as well as the rising
ones. The watchdog holds two flags set on Q0's falling edge, one cleared while OUTT is high and
one while it is low. A flag that survives a whole Q0 period loads R0 through the ring's clear,
so OUTT held at any level (high, low or at mid-rail, as an all-one ring leaves it) for four to
eight input periods fires it, while no legal level lasts more than 2.5 input periods.

The block figures below come from block decks run while designing with the schematic core, which
are not part of the project, at 1.6 GHz.

| Figure                                          | tt      | ss_hot  | ss_cold | ff_cold |
|:------------------------------------------------|:--------|:--------|:--------|:--------|
| retimer tau, tap rising edge to S and SB (ns)   | 0.175 to 0.199 | 0.222 to 0.268 | 0.216 to 0.254 | 0.138 to 0.154 |
| ring settled after OUTT (ns)                    |         |         | 0.418   |         |

## 4. Layout

The core is drawn by one Magic Tcl script, layout/core.tcl (`make layout`), from the kit's device
generators, placed and wired by explicit coordinates. The four latches sit in a 2x2 square as
mirror images of one quadrant, so that every matched device has one gate orientation. The CK
latches are on one diagonal and the CKB latches on the other, both clocks fed from the centre by
equal branches, and dummies close every device row. Each ring link runs as a pair of metal4
wires with a grounded shield between them. The eight pass gates sit round a short X at the
centre with outbuf beside it, and every phase net has the same length, layer and neighbours.
Short trims of extra wire equalise the nets that the floorplan leaves unequal.

![Drawn core](doc/img/core_layout.png)

The core measures 98.6 by 98.6 um (9730 um²). It passes Magic's full DRC and the kit's KLayout deck with no
error, and LVS matches (signoff/core.toml). Only capacitance is extracted. The table gives the
extracted capacitance of the matched nets (tools/core_caps.py), each net's total to every other
net. The latch outputs must lie within 1 % of their group's mean, and so must the clocks, phases
and taps.

| Nets                      | Mean (fF) | Largest deviation from the mean |
|:--------------------------|----------:|--------------------------------:|
| D0..D3, D0B..D3B (latch outputs) | 43.885 | 0.28 % |
| CK, CKB                   | 38.783    | 0.00 % |
| P0..P7                    | 20.537    | 0.02 % |
| Q0..Q7                    | 1.945     | 0.00 % |

Because two outputs that switch in opposite directions load each other with about twice their
mutual capacitance, the tool also prints each latch's pair coupling (3.26 to 3.46 fF) and its
coupling to CK and CKB (0.13 to 0.46 fF). The own rows phase_steps_nominal and
fall_steps_nominal hold the phase spacing of the extracted core at nominal devices (section 5).

## 5. Results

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

## 6. Run Time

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

## 7. Getting Started

The project needs ngspice, xschem, Magic, netgen, KLayout, Python 3 with NumPy and pytest, the
SKY130 kit under $PDK_ROOT, and `signoff`, the sign-off command installed on the design machines.
Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure is on the pending list in signoff/pending.

A first look at the macro takes under a minute on one core. `make demo` runs the rotation bench
in /4.5 at 1.6 GHz and tt, with nominal devices and the extracted core, and prints the output
period, the spurs, the RMS phase step and the supply current.

```
make demo
```

The tests of the measurement code pass with `make test`. `make signoff` runs the whole sign-off
of the macro, every bench at every corner. CI (.ci/run) installs what it uses, builds the
netlists and the layout, runs `make test` and then `signoff run` on each configuration in
signoff/, and prints its wall and CPU minutes.

## 8. Verification

Every row of the specification is a row of signoff/awarot.limits.toml, a copy of the locked
limits, and the project's configuration signoff/awarot.toml defines the benches behind them and
adds own rows. signoff/core.toml holds the drawn core's DRC, LVS and its own row.

The benches are listed below. Each is a plain ngspice deck, and a post script in Python turns
its waveforms into figures.

| Bench   | Deck and script                 | What it runs                                                                                 | Figures |
|:--------|:--------------------------------|:---------------------------------------------------------------------------------------------|:--------|
| count   | count.sp, count_post.py         | whole macro from .ic, /4, /4.5 and /3.5 for 64 periods each and /4 for 12, at 1.0 and 1.6 GHz; the /4.5 to /3.5 change lies 150 ps before an OUTT edge | edge_error, period_errors, min_pulse_ratio, select_margin_ps, ring_margin_ps |
| startup | startup.sp, startup_post.py     | supply ramps in /4 and /4.5, rings set by .ic to all-zero, all-one, R0+R4, R0+R1, R4+R5, and divider latches stuck with equal outputs | bad_periods, judged over 16 periods from the 10th |
| spur    | rotation.sp, spur_post.py       | /3.5 and /4.5 at 1.6 GHz from .ic, 3 settling periods and one rotation cycle, 10 mismatch seeds | worst_dbc, step_rms_ps, spur_m1_dbc to spur_m7_dbc |
| power   | rotation.sp, power_post.py      | /4.5 at 1.6 GHz, mean supply current over one rotation cycle                                  | idd_ma |
| periods | rotation.sp, periods_post.py    | /4.5 at 1.0 and 1.6 GHz, nominal devices                                                     | wrong_periods |
| phases  | phases.sp, phases_post.py       | inbuf and the extracted core with the selection held at each phase in turn (alterparam and reset in one run) | rise0_ps to fall7_ps, step_rms_ps, fall_step_rms_ps, predicted_worst_dbc, model_worst_dbc |
| noise   | noise.sp                        | latch, pass gate, X and outbuf each at its switching threshold, .noise, and a .tran for slews | floor_dbc_hz (an estimate) |
| caps    | core_caps_post.py (core.toml)   | the extracted core's capacitors                                                              | phase_cap_spread_pct |
| model   | model_bench.py, model.sp (command) | whole macro with the extracted core and one mismatch draw, the selection held at each phase in /4, then /3.5 and /4.5 as in the spur bench | model_worst_dbc, transistor_worst_dbc, spur_error_db |

The spur figure is taken from the square wave rebuilt from all edge timestamps of OUT, rising and
falling, over the judged rotation cycle. Its Fourier coefficients are summed in closed form over
the edges, and the spur at m f_out/8 is the larger of the two sidebands of the fundamental at that
offset. `make cycles` runs the spur bench at tt with two cycles, two seeds and both ratios, on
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

### 8.1 Own Rows

The own rows below guard cases that the locked rows do not reach.

| Row                   | Bench, runs                                  | Limit      | Guards against |
|:----------------------|:---------------------------------------------|:-----------|:---------------|
| startup_adjacent_hold | startup, start 6, both input frequencies     | 0 periods  | R4 and R5 set in /4, where the ring never shifts |
| startup_stuck_divider | startup, start 7, both input frequencies     | 0 periods  | divider latches held with equal outputs, a state the complementary latch can keep |
| phase_steps_nominal   | phases, nominal devices                      | at most 1 ps | a layout that loads some latches more than others (rising edges) |
| fall_steps_nominal    | phases, nominal devices                      | at most 1 ps | the same on the falling edges |
| rotation_periods      | periods, /4.5 at 1.0 and 1.6 GHz             | 0 periods  | a select that moves late |
| model_spur_nominal    | phases, nominal devices                      | at most -55 dBc | a skew between CK and CKB or any phase offset, as the model turns it into a spur |

### 8.2 Planted Faults

Each fault is a patch in tests/cases/ that signoff applies to a copy of the project, whose first
lines say that it is a deliberate test bug.

| Fault           | Slip                                                        | Caught by |
|:----------------|:------------------------------------------------------------|:----------|
| late_select     | every retimer clocked from its own tap Q(k) instead of Q(k+5) | rotation_periods, every corner |
| long_phase_wire | the phase wire P3 drawn 20 um longer than the other seven     | phase_cap_spread in core.toml (10.4 % against 1 %) |
| receiver_short_l | the receiver's INP input nMOS drawn at L 0.15 instead of 0.3 | model_spur_nominal, every corner (-29.2 to -40.7 dBc against -55 dBc) |

The test logic's fault comes with the test logic.

### 8.3 Crossed Corners

The locked corners stay the four above. The short block benches were also run once, outside
CI, at the crossings that the specification's ranges allow: sf and fs at 1.71 V at -20 and 85 C,
where the divider latch's nMOS side must still overpower its keeper, the retimers must keep their
window and the receiver must still cross, and ff at 1.71 V and 85 C (fast and hot at low
supply). The macro holds no kit resistor or capacitor, so corners of passives against
transistors change nothing. `make crossed` runs sweeps/crossed.toml, with the extracted core:
the phases bench (nominal devices), the periods bench in /3.5 and /4.5 at both input frequencies,
and startup from a supply ramp, an all-zero ring, an all-one ring and stuck divider latches at
1.6 GHz. The table gives the result of that run, made on commit 9fccb4c, whose circuits, benches and
layout are those signed off above (the later commits changed the count post script and
documents).

| Corner     | Predicted worst spur, nominal (dBc) | Phase step RMS, nominal (ps) | Wrong periods (4 runs) | Bad start-up periods (4 runs) |
|:-----------|------:|-----:|--:|--:|
| tt         | -79.0 | 0.12 | 0 | 0 |
| sf_cold    | -69.6 | 0.21 | 0 | 0 |
| sf_hot     | -75.3 | 0.15 | 0 | 0 |
| fs_cold    | -78.2 | 0.13 | 0 | 0 |
| fs_hot     | -77.4 | 0.18 | 0 | 0 |
| ff_hot_low | -78.8 | 0.12 | 0 | 0 |

Nothing failed at the crossings, so no case was kept as a row. The sweep ran no mismatch seeds
and not the count bench, whose select margin is printed only at the locked corners.

### 8.4 Spur Model

The spur model, model/awarot_model.py, predicts the fractional spurs from the eight per-phase
rising and falling delays of OUT. Output period n starts on phase k(n), which moves one phase later
every period in /4.5 and one phase earlier in /3.5. Its rising edge carries the rising delay of
phase k(n), and OUT falls two input periods later with that phase's falling delay. The spur at
m f_out/8 is the larger sideband of the fundamental of the square wave rebuilt from these edges
over one rotation cycle, computed by the same code in benches/measure.py as the spur bench. For
timing errors e_n of one edge alone, this reduces to

    S_m = | (1/8) sum_n (2 pi e_n / T_out) exp(-j 2 pi m n / 8) |

which the model also gives. The noise floor L of the noise bench, taken at f_in/4.5, enters as
Gaussian jitter on every edge with sigma^2 = L f_out / (2 pi f_out)^2. The model's edge_train()
gives the OUT and Q0 edges of any sequence of ratios with these delays and jitter, for the test
logic's bench. The phases bench prints the model's figures for its own delays (model_worst_dbc),
and the row model_spur_nominal holds them at every corner.

The model bench checks the model against the transistors with one mismatch draw per seed. One
ngspice run of the whole macro, with the leaf schematics and the extracted core (376 capacitors),
first holds the selection at each phase in /4, with the ring started at R(k) by .ic, and takes
each phase's delays from OUT. The same run then rotates in /3.5 and /4.5 from R0, as the spur
bench does. Figures named model_ come from the model on the measured delays, and figures named
transistor_ from the macro's rotation runs. The table gives the five seeds of model_agreement at
tt and 1.6 GHz, from `signoff sim signoff/awarot.toml model --corner tt --samples 5` on commit
1e2268a.

| Seed | Model, worst spur (dBc) | Transistors, worst spur (dBc) | spur_error_db | Phase step RMS (ps) |
|-----:|------:|------:|------:|-----:|
| 1    | -54.36 | -54.35 | 0.011 | 2.41 |
| 2    | -54.03 | -54.00 | 0.033 | 2.29 |
| 3    | -58.54 | -58.56 | 0.026 | 1.05 |
| 4    | -55.45 | -55.43 | 0.021 | 1.73 |
| 5    | -55.42 | -55.35 | 0.065 | 1.55 |

The seeds draw other mismatch than the spur bench's seeds of the same number, because a draw
follows the order of the devices in each deck. One seed takes 350 to 420 s of one core, about
6.5 CPU minutes, and the row about 33. The eight held phases take about half of it.

The planted fault receiver_short_l draws the receiver's INP input nMOS at L 0.15. The table gives
the model's worst spur from the phases bench at nominal devices, with and without it.

| Corner  | Design (dBc) | With the fault (dBc) |
|:--------|------:|------:|
| tt      | -79.0 | -33.3 |
| ss_hot  | -68.6 | -40.7 |
| ss_cold | -69.5 | -40.1 |
| ff_cold | -76.7 | -29.2 |

`make spectrum` runs the phases and noise benches at tt (or takes the run folders named by DELAYS
and NOISE) and builds a record of 32768 output periods from the model, with the measured delays
and the noise floor as edge jitter. It writes doc/img/spectrum_tt.png and doc/img/spectrum_tt.txt,
which lists each spur from one rotation cycle beside the one read in the long record. It is not
part of CI. The floor read in the record lies about 3 dB under the noise bench's figure, because
the bench's estimate puts the jitter on one edge per period and the model jitters both edges
independently.

![Spectrum of the model's edge train at tt](doc/img/spectrum_tt.png)

## 9. Design Documents

- doc/design_review.rst, the failing cases found in the plan and in the first cut, with their
  fixes and the runs that cover them.
- doc/design_failures.rst, failures met while designing, with cause and fix.

## 10. References

- S. A. R. Ahmadi Mehr, M. Tohidian, R. B. Staszewski, "Toward Solving Multichannel RF-SoC
  Integration Issues Through Digital Fractional Division", IEEE Trans. VLSI Systems, vol. 24,
  no. 3, 2016. Section IV (the edge rotator) and Section IV-A (mismatch and spurs).
- I. Bashir, R. B. Staszewski, P. T. Balsara, "Numerical Model of an Injection-Locked Wideband
  Frequency Modulator for Polar Transmitters", IEEE Trans. Microwave Theory and Techniques,
  vol. 65, no. 5, 2017. Section V (the time-stamp model), after which the spur model is built.
