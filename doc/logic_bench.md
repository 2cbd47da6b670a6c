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
| crossing_* | 1148 | each mode, the Q0 to OUTT phase swept with the routed crossing delays at the slow and fast corners (section 5) | exact count, TPASS high |

## 5. Crossing Sweep

Start and stop reach the OUTT domain as the two rising edges of one strobe, launched by Q0
falling, which pass the two-stage synchroniser strobe_sync. The sweep cases run the RTL with the
routed delays of this crossing. The testbench rebuilds the strobe from the DUT's own decode
(strobe_decoded), delays its rising and falling edges separately and forces the result onto the
DUT's strobe, and it delays OUTT into the DUT by the clock delay of the first synchroniser stage.
The Q0 domain sees Q0 at the pin, and every other case runs the RTL without delays.

The delays were taken from the routed design of the flow bench (`signoff sim
signoff/awarot.toml flow --corner tt -j 1 --out build/flow_sim`, flow/run.sh on the
rtl/testmode.sv of 44ccf77), whose figures are those of section 7 of doc/testmode.rst. It was
timed by OpenSTA with the same Liberty files, extracted wiring, 0.3 ns input transition and 5 %
derate as flow/report.tcl. The strobe delays come from `report_checks -unconstrained` through
the D pin of strobe_sync[0] for each edge, and the clock delay from the path into
strobe_sync[1], whose launch clock passes the CLK pin of strobe_sync[0]. The sweep uses the late
values, given in the table below. The early values are about 10 % shorter, which moves the
critical points by about 75 ps (slow) and 28 ps (fast) but changes nothing else, because start
and stop take the same path.

| Delay (ns), late                                                | slow   | fast   |
|:----------------------------------------------------------------|-------:|-------:|
| Q0 falling at the pin to the strobe rising at strobe_sync[0]/D  | 1.5313 | 0.5899 |
| Q0 falling at the pin to the strobe falling at strobe_sync[0]/D | 1.4304 | 0.5493 |
| OUTT rising at the pin to strobe_sync[0]/CLK                    | 0.7440 | 0.2926 |

The phase is given as the OUTT shift, the delay of OUTT's first rising edge after Q0 rises at
the pins, which includes the macro's lag. The critical points are the shifts at which an OUTT
edge reaches the first stage together with the strobe's rising or falling edge. The opening
strobe rises on the Q0 fall that follows the 10th Q0 rising edge after TEST rises (two for the
release, eight of lead) and falls four Q0 cycles later. The closing strobe meets OUTT at the same
positions 504 Q0 cycles on. Each mode gets the steps below at each corner.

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
takes about 80 s of CPU time and writes into build/logic_gates.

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
cycle low, so the window lasts 503 Q0 cycles. The patch was regenerated for the strobe RTL and
applied to a copy of the tree of 9fee21c, and the command bench gave 2342 failures and 0 modes
passed, against 40 failures and 0 modes without the fault (section 9). 266 failures come from the
157 cases outside the sweep and 2076 from the sweep, where every missed count was low (447, 503,
574 or 575). The row test_modes does not tell the fault apart while the design without it also
reads 0 modes, and test_bench fails in both.

## 9. Results

The command bench was run with `signoff sim` on the tree of commit 9fee21c (rtl/testmode.sv of
44ccf77). It took 58 s of wall time. The table gives the figures.

| Figure | Value | Row |
|:-------|------:|:----|
| failures | 40 | test_bench, missed |
| modes_passed | 0 | test_modes, missed |
| unknown_outputs | 0 | test_reset, met |

The testbench ran 1305 cases with 5234 checks, and the reset test 10 checks. All 157 cases
outside the crossing sweep passed. Of the 1148 sweep cases, 1128 read the exact count. The other
20 missed both count checks by one count (12 high, 8 low), and each lies exactly on a critical
point of the strobe's rising edge, the fine step with no offset. The sweep holds 40 such cases.
No case 2 ps or more from a point missed, and none on a point of the strobe's falling edge. The
table gives the misses per corner and mode, as OUTT shift and count read.

| Corner | Mode | Cases | Exact | Missed cases (ps, count) |
|:-------|:-----|------:|------:|:-------------------------|
| slow | /4   |  98 |  97 | 2787.3 (505) |
| slow | /3.5 | 224 | 218 | 3286.9 (577), 286.2 (575), 3789.5 (577), 1284.8 (575), 1788.5 (575), 2285.5 (575) |
| slow | /4.5 | 252 | 247 | 286.2 (449), 4286.2 (449), 2285.5 (447), 1788.5 (447), 1284.8 (449) |
| fast | /4   |  98 |  97 | 2297.3 (505) |
| fast | /3.5 | 224 | 221 | 2796.9 (577), 297.9 (577), 794.8 (577) |
| fast | /4.5 | 252 | 248 | 3796.2 (447), 2297.3 (449), 1298.5 (449), 794.8 (447) |

On a rising point the nominal OUTT edge reaches the first stage exactly with the strobe. Every
case carries the model's edge jitter (0.60 ps RMS), and the OUTT edges that meet the opening and
the closing strobe have their own draws, so each end falls on either side of the strobe
independently and about half of these cases read one count off. This is the RTL's form of the
first stage's aperture, which a real flip-flop has at tens of ps, and within which it also
resolves each end independently. The slow /4 case at 2787.3 ps was also built without jitter and
at 0.3 and 1 ps either side, outside the command bench, and all five read 504. With jitter, the
case 0.3 ps after the point read 505. A crossing that samples start and stop separately cannot
give the exact count in every run for an OUTT edge inside the aperture, so test_bench and
test_modes stay missed while the sweep keeps a case on each rising point. A launch edge chosen
from the OUTT phase, so that no OUTT edge lies near the strobe, would avoid it, and was not
built.

The single-gate crossing that the strobe replaces (commit 095cf8d) read 654 failures from 327
sweep cases, each one count low, between the gate's rise and fall points at every TEST time and
ring position. That gap was the gate's rise delay less its fall delay, 100 ps at the slow corner
and 39 ps at the fast corner.

The gate-level run (`python3 benches/logic.py --gates
build/flow_sim/spec/flow/tt/flow/results/sky130hd/testmode/base`, on the flow results above) read
the exact count in all 574 sweep cases at each corner. Its fine steps are placed for the RTL, so
the netlist's own points lie between them. A separate run of the gate-level testbench in /4 at
2 ps steps, outside the command bench, read the exact count in all 150 cases from 2.60 to
2.90 ns (slow) and all 126 cases from 2.15 to 2.40 ns (fast). The single-gate crossing read one
low from 2606 to 2700 ps (slow) and 2228 to 2264 ps (fast) in the same kind of run.

The gate-level run missed the reset check 1 ns after TEST falls in all 574 cases at the slow
corner and in none at the fast corner. On the annotated netlist TCNT reaches 0 about 2.7 ns
after TEST falls at the slow corner (0.97 ns at the fast corner, measured on the single-gate
netlist), while the check's 1 ns was written for the RTL, which clears at once.

The sweep does not show the following.

- Metastability and the real aperture. The RTL and the gate-level models sample with a
  zero-width aperture, and neither the aperture nor the flip-flop at transistor level was
  simulated.
- Spread of the strobe's delay between the early and late derate, beyond using the late values.
  Start and stop take the same path, so a spread moves the critical point and leaves the count.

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
