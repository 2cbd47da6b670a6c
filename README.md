# AWAROT

AWAROT is a fractional-divider hard macro for radio chips in SKY130 at 1.8 V. A radio core's
LC DCO drives it at 1.0 to 1.6 GHz, and it divides by 4, 4.5 or 3.5, so that the DCO can sit a
fractional step away from the carrier and from the other cores' oscillators. The divider is a
phase rotator after "Toward Solving Multichannel RF-SoC Integration Issues Through Digital
Fractional Division" (IEEE TVLSI, 2016), Section IV. A divide-by-4 gives eight phases half an
input period apart, and a pass-gate multiplexer passes the rising edge of one phase per output
period. Holding the selection gives /4, moving it one phase later each period gives /4.5, and one
phase earlier gives /3.5. The feed-forward path holds only the input buffer, one latch, one pass
gate and the output buffer. All selection logic is on the feedback path. The main figure is the
worst fractional spur at multiples of f_out/8.

Status: first cut, schematic level. The whole macro divides by 4, 4.5 and 3.5 in ngspice with
every block as transistors. The core is not drawn yet, and the test mode, the Python spur model
and the planted faults are not built. Section 4 lists every row with its status.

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
samples in a row agree.

## 3. Blocks

Each block is one file. Leaf cells are xschem schematics in xschem/, netlisted by `make
netlists`, and the blocks above them are SPICE in spice/.

The table lists the blocks with their main sizes (W/L in um, L = 0.15 where not given) and their
figures from the block benches at the typical corner.

| Block   | Leaf cells                       | Function and sizes                                                                                   | Figures at tt (block benches)                      |
|:--------|:---------------------------------|:-----------------------------------------------------------------------------------------------------|:---------------------------------------------------|
| inbuf   | receiver, clock_driver           | one inverter per side (n 10/0.3, p 12/0.15) with a weak cross-coupled pair (0.5/1), drivers 3/6       | CK edge 48 ps, CK/CKB skew sigma 0.72 ps, 0.45 mA   |
| div4    | latch                            | four latches in a Johnson ring, two on CK and two on CKB; tail 8, pair 4, back-to-back 1/3, phase inverters 6/20 | clock to phase 85 ps                  |
| mux8    | pass_gate                        | eight complementary pass gates onto X, n 2/0.3, p 8                                                  | X edge 85 ps, X disturbance at hand-over 2.3 % of VDD |
| outbuf  | output_driver, feedback_driver   | X to OUT through 4/8 and 6/12 into 50 fF; X to OUTT through 0.5/1 and 1.5/3                           | X to OUT 80 ps, OUT edge 37 ps                      |
| core    | tap                              | div4, eight taps (1/2, Q(k) driven by P(k+4)), mux8, outbuf and estimated wire loads                  | core 0.86 mA                                        |
| retime8 | retimer, select_driver           | static C2MOS flip-flop k clocked by Q(k+5), S and SB switched together                                | tau 0.25 ns (0.19 to 0.35 ns over corners), setup 76 ps |
| ring8   | kit cells                        | one-hot ring of D flip-flops on OUTT, up, down or hold; one-hot check held from OUTT's falling edge; watchdog in the Q0 domain | settles 0.33 ns after OUTT (0.47 ns at ss_cold) |
| modectl | kit cells                        | one sampling rank for DIV4, UP, DN on OUTT, agreement of two samples, mode register and decode         | latency L = 3 output edges                          |
| awarot  |                                  | the top level, with estimated wire loads on the feedback nets                                         | 1.53 mA in /4.5 at 1.6 GHz                          |

The leaf schematics are written from device lists by tools/core_schematics.py (with
tools/core_cells.py) and tools/logic_schematics.py (`make schematics`), and each schematic says so
in its title. The figures in the last column come from the block benches run while designing
(typical corner, 1.6 GHz, nominal devices unless a sigma is given), not from sign-off, except the
awarot current, which is the power bench at tt (`signoff sim signoff/awarot.toml power --corner tt`).

A mode change takes effect on a defined edge. With s the first OUTT rising edge that samples the
new pins, the first output period of the new length is period s + 3 (L = 3): the sample is taken
at s, agrees with the next sample at s + 1, loads the mode register at s + 2, and the ring moves
on edge s + 3.

## 4. Results

All figures below are from the schematic (no layout is drawn yet), simulated by `signoff run
signoff/awarot.toml` in one clean-clone CI run (a fresh clone of commit ab2e6d5, run on 2026-12-20 with an empty HOME; later commits changed only documents, the plot script and its plots). Typical is the tt corner,
and worst is the worst value over the four corners (tt; ss at 1.71 V and 85 C; ss at 1.71 V and
-20 C; ff at 1.89 V and -20 C) and, where the row has them, both input frequencies and ten
mismatch seeds. Rows marked pending stand in signoff/pending with their reason.

| Row              | Limit            | Typical          | Worst            | Status   |
|:-----------------|:-----------------|:-----------------|:-----------------|:---------|
| function_tt      | 0 edges          | 0 (1.0 and 1.6 GHz) | 0 (tt only)      | met      |
| edge_count       | 0 edges          | 0                | 0                | met      |
| defined_change   | 0 periods        | 0                | 0                | met      |
| min_pulse        | at least 0.4     | 2.45 to 2.63     | 2.30 (ss_hot, 1.6 GHz) | met |
| startup          | 0 periods        | 0                | 0 (48 runs)      | met      |
| startup_adjacent_hold | 0 periods   | 0                | 0 (8 runs)       | met      |
| spur             | at most -40 dBc  | -50.6 (seed 8, /3.5) | -48.8 (ss_cold, seed 8, /3.5)   | met |
| spur_typical_stretch | at most -50 dBc (stretch) | -50.6 (seed 8, /3.5) | tt only | met |
| phase_steps      | at most 4 ps     | 2.09 (seed 8)    | 3.26 (ss_cold, seed 7)       | met |
| noise_floor      | at most -145 dBc/Hz (estimate) | -153.7 | -148.2 (ss_cold) | met |
| supply_current   | at most 3 mA     | 1.52 mA         | tt only          | met |
| model_agreement  | within 3 dB      | none             | none             | pending, the model is not built |
| test_bench, test_modes, test_reset | 0 failures, 3 modes, 0 unknown bits | none | none | pending, the test logic is not built |
| test_setup_slack, test_hold_slack, test_route | no negative slack, 0 violations | none | none | pending, the test logic is not built |

The count bench also prints the least select margin to the safe window (at least 107 ps, ss_hot at 1.6 GHz; 234 ps at tt) and the
ring's settling margin (at least 626 ps, ss_cold at 1.6 GHz; 819 ps at tt). The phase-step and spur rows are untrimmed.

The figures below show the output periods through the count bench's four segments, and the
spurs of the typical corner's seeds. Both are written by tools/plots.py from the run folders of
that run.

![Output periods of the count bench](doc/img/count_periods.png)

![Spurs at the typical corner](doc/img/spurs_tt.png)

## 5. Getting Started

The project needs ngspice, xschem, Python 3 with NumPy and pytest, the SKY130 kit under
$PDK_ROOT, and `signoff`, the sign-off command installed on the design machines. Only a run of
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list in signoff/pending.

The main job, the whole macro counting its edges through all three modes at the typical corner,
prints its table with:

```
make netlists
signoff sim signoff/awarot.toml count --corner tt
```

The tests of the measurement code pass with:

```
make test
```

`make signoff` runs the whole sign-off, every bench at every corner, which took 104 minutes on 8
cores in the clean-clone run above, against an aim of 30 minutes. CI (.ci/run) installs what it uses, builds the netlists, runs `make test` and then
`signoff run` on each configuration in signoff/.

## 6. Verification

Every row of the specification is a row of signoff/awarot.limits.toml, a copy of the locked
limits, and the project's configuration signoff/awarot.toml defines the benches behind them.

The benches are listed below. Each is a plain ngspice deck, and a post script in Python turns
its waveforms into figures.

| Bench   | Deck and script                  | What it runs                                                                                 | Figures                                                           |
|:--------|:---------------------------------|:---------------------------------------------------------------------------------------------|:------------------------------------------------------------------|
| count   | count.sp, count_post.py          | whole macro from .ic, /4, /4.5, /3.5, /4 for 64 periods each, at 1.0 and 1.6 GHz; the /4.5 to /3.5 change lies 150 ps before an OUTT edge | edge_error, period_errors, min_pulse_ratio, select_margin_ps, ring_margin_ps |
| startup | startup.sp, startup_post.py      | supply ramps in /4 and /4.5, and rings set by .ic to all-zero, all-one, R0+R4, R0+R1, R4+R5   | bad_periods, judged over 16 periods from the 16th on              |
| spur    | rotation.sp, spur_post.py        | /3.5 and /4.5 at 1.6 GHz from .ic, 8 settling periods and 2 rotation cycles, 10 mismatch seeds | worst_dbc, step_rms_ps, spur_m1_dbc to spur_m7_dbc                |
| power   | rotation.sp, power_post.py       | /4.5 at 1.6 GHz, mean supply current over 2 whole rotation cycles                             | idd_ma                                                            |
| noise   | noise.sp                         | latch, pass gate, X and outbuf each at its switching threshold, .noise, and a .tran for slews  | floor_dbc_hz (an estimate)                                        |

The noise floor is an estimate. ngspice has no periodic noise analysis, so each stage's output
noise at threshold is divided by the slew of its edge, the white part integrated over the stage's
bandwidth, and the flicker part taken at 10 MHz.

Edge times are taken where OUT crosses VDD/2, by linear interpolation between the solver's time
points, in benches/measure.py, which all post scripts share. A missing edge or period counts as
an error, and a run that cannot give a figure prints none, so no row reads good on a dead output.
Start states are set by .ic lines written by benches/make_state.py into benches/state.spice, and
the startup bench fails a run whose .ic did not take.

No ideal source, switch or delay sits inside or between the blocks. Benches drive the pins
through 50 ohm with real edges. Wire loads are estimated as capacitors (named Cw... and cw...)
until the core is drawn, and every device has its junction areas.

## 7. Design Documents

- doc/design_review.rst, the failing cases found in the plan and their fixes.
- doc/design_failures.rst, failures met while designing, with cause and fix.

## 8. References

- S. A. R. Ahmadi Mehr, M. Tohidian, R. B. Staszewski, "Toward Solving Multichannel RF-SoC
  Integration Issues Through Digital Fractional Division", IEEE Trans. VLSI Systems, vol. 24,
  no. 3, 2016. Section IV (the edge rotator) and Section IV-A (mismatch and spurs).
- I. Bashir, R. B. Staszewski, P. T. Balsara, "Numerical Model of an Injection-Locked Wideband
  Frequency Modulator for Polar Transmitters", IEEE Trans. Microwave Theory and Techniques,
  vol. 65, no. 5, 2017. Section V (the time-stamp model), for the spur model to come.
