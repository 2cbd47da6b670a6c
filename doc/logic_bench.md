# AWAROT Test-Mode Benches

## 1. Design

The test logic (module testmode, rtl/testmode.sv) is simulated in Icarus (`iverilog -g2012`)
by two testbenches. The main testbench, benches/testmode_tb.sv, drives Q0 and OUTT with edge
trains of the spur model (model/awarot_model.py, edge_train) and checks TDONE, TPASS and TCNT
against a reference count. The reset test, benches/testmode_reset_tb.sv, drives its own clocks
and looks for unknown and floating outputs. The command bench "logic" (benches/logic.py) writes
the trains, compiles and runs both testbenches, and prints the figures. It takes about 10 s of
CPU time.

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
with `$fscanf`. Every case starts with TEST low for 20 ns, so it starts from reset.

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

## 5. Figures

The command bench prints the figures below. A figure whose step fails is not printed, and the
command then exits with an error.

| Figure | Meaning | Row |
|:-------|:--------|:----|
| failures | failed checks of the main testbench | test_bench |
| modes_passed | modes whose steady cases (back to back, phase sweep, TEST before clocks, OUTT late start) all pass | test_modes |
| unknown_outputs | output bits of TCNT, TPASS and TDONE that were x or z at any check of the reset test | test_reset |

Each failed check is printed as a line starting with "miss:".

## 6. Reset Test

Every input starts unknown. TEST is pulled low with the clocks stopped, so the reset must act
without a clock edge, and the outputs are sampled then, with both clocks running, at the
release, 1, 4 and 24 Q0 cycles after it, after the window, and after TEST falls at the end of
a window and inside one. OUTT runs at 3.5 ns, started 613 ps after Q0 so that no edges meet.

## 7. Planted Fault

The fault short_window (tests/cases/short_window.patch) sets the window's closing count one Q0
cycle low, so the window lasts 503 Q0 cycles. It is caught by the row test_modes (0 modes
against at least 3). The patch was applied to a copy of commit dfcf114, and the command bench
gave 266 failures and 0 modes passed.

## 8. Results

The command bench was run with `signoff sim` on commit dfcf114, whose rtl/testmode.sv is that of
9375ea6. The table gives the figures.

| Figure | Value | Row |
|:-------|------:|:----|
| failures | 0 | test_bench, met |
| modes_passed | 3 | test_modes, met |
| unknown_outputs | 0 | test_reset, met |

The testbench ran 157 cases with 642 checks, and the reset test 10 checks. On commit ec928e2, with
114 cases, the bench read 8 failures from four cases (test_at_change_div4p5_to_div3p5_-16ns,
test_at_change_div4_to_div4p5_-16ns, test_at_change_div3p5_to_div4_-16ns and
test_at_change_div3p5_to_div4_-8ns). Its mode watch cleared TPASS for any decoded change from
three OUTT edges after the release on, including changes that had ended before the window
opened. The watch now reaches only three OUTT edges before the first counted edge (section 5 of
doc/testmode.rst).

The old logic and two variants of the mode watch were also run on the same 157 case files,
outside the command bench. The table gives their failures.

| Logic | Failures | Failing cases |
|:------|---------:|:--------------|
| rtl/testmode.sv of ec928e2 | 26 | the four above and test_before_change_* at leads of 20 to 26 ns |
| watch one edge wider | 12 | test_before_change_* at leads of 20 to 26 ns |
| no mode watch | 8 | the four mode excursions, each passed at exactly 504 |

The testbench runs the RTL without delays, so a sampling of the window gate inside a
flip-flop's aperture cannot show in it. The sweep over the Q0 to OUTT phase checks the
function at every phase and lag, and the timing of the crossing rests on the flow's timing
analysis.
