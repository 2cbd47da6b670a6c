# AWAROT Test-Mode Benches

## 1. Design

The test logic (module testmode, rtl/testmode.sv) is simulated in Icarus (`iverilog -g2012`)
by two testbenches. The main testbench, benches/testmode_tb.sv, drives Q0 and OUTT with edge
trains of the spur model (model/awarot_model.py, edge_train) and checks TDONE, TPASS and TCNT
against a reference count. The reset test, benches/testmode_reset_tb.sv, drives its own clocks
and looks for unknown and floating outputs. The command bench "logic" (benches/logic.py) writes
the trains, compiles and runs both testbenches, and prints the figures. It takes about a minute
of CPU time, most of it in the crossing sweep of section 5.

```
signoff sim signoff/awarot.toml logic --corner tt -j 1 --out build/logic_sim
```

`make logic` runs the same command.

## 2. Edge Trains

benches/logic_trains.py builds every case at 1.0 GHz input. Q0 is the model's ideal
divide-by-4, and OUTT is the model's OUT delayed by the macro's lag (113, 148 or 184 ps, the
range of the extracted core). Every case carries per-phase delays of a few ps and the model's
edge jitter at the noise-floor limit of -145 dBc/Hz (0.60 ps RMS). The decoded mode bits
(mode0, mode1) change 100 ps after the OUTT edge two output periods before the first period
of the new ratio, as modectl's register would.

Each case is a text file with one event a line (time in fs, kind, five integer fields), read
with `$fscanf`. Every case starts with TEST low for 20 ns, so it starts from reset. A case of the
crossing sweep also carries the routed delays of the window crossing in one event at time 0.

## 3. Reference and Checks

The reference count of a TEST episode is the number of OUTT rising edges in a window of 504
Q0 cycles. The window may start on any Q0 edge from the 8th to the 16th rising edge after TEST
rises, so the reference gives the lowest and highest count over those starts. A count above
1023 is taken as 1023, because a 10-bit count must hold there rather than wrap. In a steady
mode every start gives exactly 504 (/4), 576 (/3.5) or 448 (/4.5), because 2016 input cycles
hold whole rotation cycles.

Each episode in which TEST stays high for 540 Q0 cycles gets the checks below.

| Time after TEST rises | TDONE | TPASS | TCNT |
|:----------------------|:------|:------|:-----|
| 510 Q0 cycles         | 0     | any   | any  |
| 530 Q0 cycles         | 1     | expected | within the reference |
| 1 ns before TEST falls | 1    | expected | within the reference |
| 1 ns after TEST falls | 0     | 0     | 0    |

TPASS is expected high when only one decoded mode is present and every count is exact for it.
It is expected low when no count is exact for any decoded mode present, and is not checked
otherwise. A case built with a mode change inside every window it may open (the mode excursions)
expects TPASS low whatever the count. An episode that TEST ends early is checked for TDONE low
before TEST falls and for the reset values after.

## 4. Cases

The cases are listed below. The sweep test_before_change_* moves the decoded change through the
window's opening, so a mode watch that reaches too far before the window fails its first steps.
A mode excursion takes 64 input cycles, as sixteen periods of /4 do, so the count stays exactly
504 and only the mode watch can fail the window.

| Cases | Count | Stimulus | Expected |
|:------|------:|:---------|:---------|
| modes_back_to_back | 1 | /4, /3.5, /4.5 in turn, TEST low for 60 ns between them | exact count, TPASS high |
| phase_* | 72 | each mode, OUTT started on each of the eight phases, at each lag | exact count, TPASS high |
| test_before_clocks_* | 3 | TEST high 0.6 ns before the first Q0 edge | exact count, TPASS high |
| outt_late_start_* | 3 | as above, with OUTT starting 12 ns after Q0 (a dead ring loaded by the watchdog) | exact count, TPASS high |
| change_in_window_* | 3 | /4 to /4.5, /4.5 to /3.5 and /3.5 to /4, 1 us after TEST | mixed count, TPASS low |
| change_after_done_div4_to_div3p5 | 1 | /4 to /3.5 after the result | result held |
| test_at_change_* | 15 | TEST 16, 8 and 4 ns before, at, and 4 ns after a decoded change, in three changes | new mode's count, TPASS high |
| test_restart_in_window | 1 | TEST low 1 us into a window, high again 12 ns later | second window exact |
| test_short_low | 1 | TEST low for 2 ns between two windows | second window exact |
| drop_edge_*, add_edge_* | 6 | one OUTT edge dropped, or a 400 ps pulse added, 1 us after TEST | count off by one, TPASS low |
| drop_before_window_* | 3 | one OUTT edge dropped 10 ns after TEST | exact count, TPASS high |
| outt_stopped_* | 3 | OUTT held low from 1 us after TEST | TPASS low, TDONE not checked |
| every_period_doubled_* | 2 | a 400 ps pulse in every period of /4 and /3.5 | 1008, and 1023 held in /3.5, TPASS low |
| test_before_change_* | 39 | TEST 20 to 44 ns before a decoded change in 2 ns steps, in three changes | new mode's count and TPASS high up to 22 to 26 ns, TPASS not checked beyond |
| excursion_in_window_* | 4 | eight periods of /4.5 and eight of /3.5 inside a /4 window, 0.1, 1.0 and 1.95 us after TEST | 504, TPASS low |
| crossing_* | 1796 | each mode, the Q0 to OUTT phase swept with the routed crossing delays at the slow and fast corners (section 5) | exact count, TPASS high |

## 5. Crossing Sweep

Start and stop reach the OUTT domain as the two rising edges of a strobe, which is launched twice:
early by Q0 falling and late by the next Q0 rise. Each launch passes its own two-stage
synchroniser (strobe_sync and late_sync). The sweep cases run the RTL with the routed delays of
this crossing. The testbench rebuilds both strobes from the DUT's own decode (strobe_decoded),
delays their rising and falling edges separately and forces the results onto the DUT's strobes,
and it delays OUTT into the DUT by the clock delay of the early first stage (the late one's is
within 5 ps). The Q0 domain sees Q0 at the pin, and every other case runs the RTL without
delays.

The delays were taken from the routed design of the flow bench (`signoff sim
signoff/awarot.toml flow --corner tt -j 1 --out build/flow_sim`, flow/run.sh on the
rtl/testmode.sv of 60ccb1f), whose figures are those of section 7 of doc/testmode.rst. The
timing report of flow/report.tcl prints them with OpenSTA, the flow's Liberty files, the
extracted wiring, 0.3 ns input transition and the 5 % derate: the strobe delays from
`report_checks -unconstrained` through the D pin of each first stage, once for each edge, and
the clock delays from the paths into the second stages, whose launch clocks pass the first
stages' CLK pins. The sweep uses the late values, given in the table below. The early values are
about 10 % shorter, which moves the critical points but changes nothing else, because start and
stop take the same path.

| Delay (ns), late                                                  | slow   | fast   |
|:------------------------------------------------------------------|-------:|-------:|
| Q0 falling at the pin to the early strobe rising at strobe_sync[0] | 1.5559 | 0.5998 |
| Q0 falling at the pin to the early strobe falling at strobe_sync[0] | 1.4537 | 0.5578 |
| Q0 rising at the pin to the late strobe rising at late_sync[0]     | 1.3974 | 0.4890 |
| Q0 rising at the pin to the late strobe falling at late_sync[0]    | 1.4964 | 0.5137 |
| OUTT rising at the pin to strobe_sync[0]/CLK                       | 0.8917 | 0.3541 |

The phase is given as the OUTT shift, the delay of OUTT's first rising edge after Q0 rises at
the pins, which includes the macro's lag. The critical points are the shifts at which an OUTT
edge reaches a first stage together with a strobe's rising or falling edge, four points for each
OUTT edge. The early opening strobe rises on the Q0 fall that follows the 10th Q0 rising edge
after TEST rises (two for the release, eight of lead) and falls four Q0 cycles later, and the
late one follows on the next Q0 rise. The closing strobes meet OUTT at the same positions 504 Q0
cycles on. Each mode gets the steps below at each corner. Fine steps that pass either end of
the span wrap round by one output period, which holds the same train.

| Steps | TEST rising | Shifts |
|:------|:------------|:-------|
| coarse | 20.11 ns | 0 to 3.95 ns in 50 ps steps (0 to 4.45 ns in /4.5, one output period) |
| fine | 20.11 ns, then one Q0 cycle later at a time through a rotation cycle (7 Q0 cycles in /3.5, 9 in /4.5) | 2 ps steps from 8 ps before to 8 ps after each critical point |

In /4 the ring holds its position, so one TEST time meets every phase. In the rotating modes a
different ring position meets the opening edge at each of the TEST times, and the fine steps
cover all eight positions, each with its own per-phase delay.

The bench prints one line per corner, mode and TEST time, giving the cases run, the cases with
the exact count, and every shift whose count check missed, joined into runs, with the count it
read. Each missed check is also written to testmode_tb.log as a line starting with "miss:".

The same sweep can be run on the routed netlist instead, outside the command bench, because it
needs the flow's results.

```
make flow
python3 benches/logic.py --gates build/flow/results/sky130hd/testmode/base
```

For each corner, OpenSTA writes an SDF of the routed design (6_final.odb with its extracted
wiring, the late 5 % derate) and Icarus runs the testbench with GATES defined on 6_final.v and
the kit's cell models, annotated with the SDF's maximum delays (`-Tmax`). The testbench then
ignores the cases' crossing delays, and only that corner's sweep cases are run. The kit's
model file is copied without the specify path of its bleeder cell, which names a VPWR pin that
the models without power pins lack, because Icarus otherwise rejects the whole file. Icarus
does not support timing checks, so the gate-level run has a zero-width aperture as well. It
takes a few minutes of CPU time and writes into build/logic_gates.

## 6. Figures

The command bench prints the figures below. A figure whose step fails is not printed, and the
command then exits with an error.

| Figure | Meaning | Row |
|:-------|:--------|:----|
| failures | failed checks of the main testbench | test_bench |
| modes_passed | modes whose steady cases (back to back, phase sweep, TEST before clocks, OUTT late start, crossing sweep) all pass | test_modes |
| unknown_outputs | output bits of TCNT, TPASS and TDONE that were x or z at any check of the reset test | test_reset |

Each failed check outside the crossing sweep is printed as a line starting with "miss:", and
the sweep is printed as section 5 describes.

## 7. Reset Test

Every input starts unknown. TEST is pulled low with the clocks stopped, so the reset must act
without a clock edge, and the outputs are sampled then, with both clocks running, at the
release, 1, 4 and 24 Q0 cycles after it, after the window, and after TEST falls at the end of
a window and inside one. OUTT runs at 3.5 ns, started 613 ps after Q0 so that no edges meet.

## 8. Planted Fault

The fault short_window (tests/cases/short_window.patch) sets the window's closing count one Q0
cycle low, so both windows last 503 Q0 cycles. The patch was applied to a copy of the tree of
60ccb1f, and the command bench gave 3424 failures and 0 modes passed, against 0 failures and 3
modes without the fault (section 9). Every missed count was low. Near some phases one of the
two launches still reads the exact count of a whole window (448 in /4.5 at 10 of 36 fine steps
of a TEST time, for example), but no mode passes.

## 9. Results

The command bench was run with `signoff sim` on the tree of commit 60ccb1f. It took about 70 s
of wall time. The table gives the figures.

| Figure | Value | Row |
|:-------|------:|:----|
| failures | 0 | test_bench, met |
| modes_passed | 3 | test_modes, met |
| unknown_outputs | 0 | test_reset, met |

The testbench ran 1953 cases with 7826 checks, and the reset test 10 checks. All 157 cases
outside the crossing sweep passed, and all 1796 sweep cases read the exact count. In 25 windows
the early launch's count was not exact and the result came from the late launch (the testbench
counts them and logic.py prints them as "late results"). Each of those lies on a critical point
of the early strobe's rising edge, where the model's edge jitter (0.60 ps RMS, drawn separately
for the OUTT edges at the opening and the close) puts the two ends on different sides of the
strobe. Such a case read one count off (503 or 505 in /4) in the single-launch logic of 9fee21c,
whose bench listed 40 failed checks in 20 of them.

The table gives the cases of the sweep per corner and mode.

| Corner | Mode | Cases | Exact |
|:-------|:-----|------:|------:|
| slow | /4   | 116 | 116 |
| slow | /3.5 | 368 | 368 |
| slow | /4.5 | 414 | 414 |
| fast | /4   | 116 | 116 |
| fast | /3.5 | 368 | 368 |
| fast | /4.5 | 414 | 414 |

The single-gate crossing that the strobe replaced (commit 095cf8d) read 654 failures from 327
sweep cases, each one count low, between the gate's rise and fall points at every TEST time and
ring position. That gap was the gate's rise delay less its fall delay, 100 ps at the slow corner
and 39 ps at the fast corner.

The gate-level run (`python3 benches/logic.py --gates
build/flow_sim/spec/flow/tt/flow/results/sky130hd/testmode/base`, on the flow results of
60ccb1f) read the exact count in all 898 sweep cases at each corner. It missed the reset check
1 ns after TEST falls in all 898 cases at the slow corner and in none at the fast corner, as the
single-launch netlist did. TEST low clears the OUTT domain through its release flip-flops and
the buffered clear, and at the slow corner the outputs fall later than the 1 ns that the check
allows (about 2.7 ns for TCNT on the single-gate netlist, not measured again here), while the
check was written for the RTL, which clears at once.

The sweep does not show the following.

- Metastability and the real aperture. The RTL and the gate-level models sample with a
  zero-width aperture, and neither the aperture nor the flip-flop at transistor level was
  simulated.
- Spread of the strobes' delays between the early and late derate, beyond using the late values.
  Start and stop take the same path, so a spread moves the critical points and leaves the count.
- An edge dropped or added by the macro in the span at either end of the window that only one
  launch covers (1.83 ns slow, 1.88 ns fast). The result takes either exact count, so such a
  slip would pass, and no case places one there.
- A part whose phase lies within one launch's aperture and which also drops or adds one edge.
  That launch's count can be one off in the cancelling direction, so the window would pass (case
  T1 of doc/design_review.rst). No case combines the two.

On commit dfcf114, before the crossing sweep, the bench read 0 failures and 3 modes passed from
157 cases. On commit ec928e2, with 114 cases, the bench read 8 failures from four cases
(test_at_change_div4p5_to_div3p5_-16ns,
test_at_change_div4_to_div4p5_-16ns, test_at_change_div3p5_to_div4_-16ns and
test_at_change_div3p5_to_div4_-8ns). Its mode watch cleared TPASS for any decoded change from
three OUTT edges after the release on, including changes that had ended before the window
opened. The watch now reaches only a few OUTT edges before the first counted edge (section 5 of
doc/testmode.rst). With the strobe, the watch's reach in the test_before_change_* cases is
unchanged (TPASS high up to leads of 22, 24 and 26 ns and low beyond).

The old logic and two variants of the mode watch were also run on the same 157 case files,
outside the command bench. The table gives their failures.

| Logic | Failures | Failing cases |
|:------|---------:|:--------------|
| rtl/testmode.sv of ec928e2 | 26 | the four above and test_before_change_* at leads of 20 to 26 ns |
| watch one edge wider | 12 | test_before_change_* at leads of 20 to 26 ns |
| no mode watch | 8 | the four mode excursions, each passed at exactly 504 |
