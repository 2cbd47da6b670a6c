# ---------------------------------------------------------------------------
# test_escape.py      escape measurement on synthetic latch waveforms
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from post_script import run_script  # noqa: E402

VDD = 1.8
FIN = 1.6e9
T_IN = 1 / FIN
T_OUT = 4 * T_IN
T_END = 12 * T_OUT
SPLIT = 1e-4
SLEW = 30e-12
STEP = 2e-12

# CKB is high at t = 0, so CK rises at T_in/4 and CKB a half period later.
CK_RISES = T_IN / 4 + T_IN * np.arange(48)
CKB_RISES = CK_RISES + T_IN / 2

# Start class 0 (1111): high pairs on the CK latches 0 and 2
STUCK_LEVELS = [VDD, 0.0, VDD, 0.0]


# ---------------------------------------------------------------------------
# Waveform builders
# ---------------------------------------------------------------------------

def ramps(time, events, initial):
    """Piecewise-linear wave moving to each (time, level) over one slew centred on the time."""
    value = np.full_like(time, initial)
    level = initial
    for moment, target in sorted(events):
        share = np.clip((time - moment + SLEW / 2) / SLEW, 0, 1)
        value = value + share * (target - level)
        level = target
    return value


def clocks(time, stop=None):
    ck_events = [(t, VDD) for t in CK_RISES] + [(t, 0.0) for t in CKB_RISES]
    if stop is not None:
        ck_events = [(t, level) for t, level in ck_events if t < stop]
    ckb_events = [(t, 0.0 if level else VDD) for t, level in ck_events]
    return ramps(time, ck_events, 0.0), ramps(time, ckb_events, VDD)


def latch_pair(time, k, apart):
    """Dk and DkB, equal at the stuck level outside the spans (start, stop) where they are apart."""
    stuck = STUCK_LEVELS[k]
    true_events, inverse_events = [], []
    for start, stop in apart:
        true_events += [(start, VDD), (stop, stuck)]
        inverse_events += [(start, 0.0), (stop, stuck)]
    true = ramps(time, true_events, stuck) + SPLIT / 2
    inverse = ramps(time, inverse_events, stuck) - SPLIT / 2
    return true, inverse


def run(apart_by_latch, stop_clock=None):
    time = np.arange(0, T_END + STEP / 2, STEP)
    ck, ckb = clocks(time, stop_clock)
    table = {"time": time, "ck": ck, "ckb": ckb}
    for k in range(4):
        table[f"d{k}"], table[f"d{k}b"] = latch_pair(time, k, apart_by_latch[k])
    return table


def free_from(ck_latches, ckb_latches):
    """CK latches apart from one time on, CKB latches from another."""
    forever = 2 * T_END
    return [[(ck_latches, forever)], [(ckb_latches, forever)], [(ck_latches, forever)], [(ckb_latches, forever)]]


def write_run(folder, table, start=0, split=SPLIT):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(folder / "escape.txt", "w") as stream:
        stream.write(" ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(stream, data, fmt="%.10e")
    (folder / "escape_plan.txt").write_text(
        f"fin {FIN:e}\nvdd {VDD}\nstart {start}\nsplit {split}\ntstop {T_END:e}\n")


def escaped_at(figures, seconds):
    assert figures["escape_ns"] == pytest.approx(seconds * 1e9, abs=1e-3)
    assert figures["escape_periods"] == pytest.approx(seconds / T_OUT, abs=1e-3)


# ---------------------------------------------------------------------------
# Escape time
# ---------------------------------------------------------------------------

def test_known_escape_time(tmp_path):
    # CK latches apart from 2.0 ns, CKB latches from 3.1 ns. The last failing
    # hold end is CKB's at 2.96875 ns, and the next one is CK's at 3.28125 ns.
    write_run(tmp_path, run(free_from(2.0e-9, 3.1e-9)))
    code, figures, error = run_script("escape", tmp_path, fin=FIN, vdd=VDD, start=0)
    assert code == 0, error
    escaped_at(figures, CK_RISES[5])


def test_escape_at_the_first_hold_end(tmp_path):
    write_run(tmp_path, run(free_from(0.05e-9, 0.05e-9)))
    code, figures, error = run_script("escape", tmp_path)
    assert code == 0, error
    escaped_at(figures, CK_RISES[0])


def test_stuck_divider_reads_the_run_length(tmp_path):
    write_run(tmp_path, run([[], [], [], []]))
    code, figures, error = run_script("escape", tmp_path)
    assert code == 0, error
    escaped_at(figures, T_END)
    assert figures["escape_periods"] == pytest.approx(12, abs=1e-3)


@pytest.mark.parametrize("latch", range(4))
def test_one_latch_left_equal_is_not_escaped(tmp_path, latch):
    apart = free_from(1.0e-9, 1.0e-9)
    apart[latch] = []
    write_run(tmp_path, run(apart))
    code, figures, _ = run_script("escape", tmp_path)
    assert code == 0
    escaped_at(figures, T_END)


def test_escape_that_falls_back_is_not_escaped(tmp_path):
    apart = [[(1.0e-9, 20e-9)]] * 4
    write_run(tmp_path, run(apart))
    code, figures, _ = run_script("escape", tmp_path)
    assert code == 0
    escaped_at(figures, T_END)


def test_escape_counts_from_the_last_fall_back(tmp_path):
    # Apart from 1 ns, equal from 10.0 to 10.4 ns, apart again after. The CK
    # hold end at 10.15625 ns fails, so the escape is the CKB one at 10.46875 ns.
    apart = [[(1.0e-9, 10.0e-9), (10.4e-9, 2 * T_END)]] * 4
    write_run(tmp_path, run(apart))
    code, figures, error = run_script("escape", tmp_path)
    assert code == 0, error
    escaped_at(figures, CKB_RISES[16])


def around_rises(rises):
    """Spans of T_in/4 centred on each rising clock edge."""
    return [(t - T_IN / 8, t + T_IN / 8) for t in rises]


def test_each_latch_is_judged_at_its_own_hold_end(tmp_path):
    # Each pair is apart only for T_in/4 about the rising edge of its own clock
    # and equal about the other clock's, so swapped latch sets or a falling
    # edge in place of a rising one read a dead divider.
    ck_spans, ckb_spans = around_rises(CK_RISES), around_rises(CKB_RISES)
    write_run(tmp_path, run([ck_spans, ckb_spans, ck_spans, ckb_spans]))
    code, figures, error = run_script("escape", tmp_path)
    assert code == 0, error
    escaped_at(figures, CK_RISES[0])


def test_swapped_latch_sets_read_a_dead_divider(tmp_path):
    ck_spans, ckb_spans = around_rises(CK_RISES), around_rises(CKB_RISES)
    write_run(tmp_path, run([ckb_spans, ck_spans, ckb_spans, ck_spans]))
    code, figures, _ = run_script("escape", tmp_path)
    assert code == 0
    escaped_at(figures, T_END)


def test_pairs_apart_by_less_than_half_the_supply_fail():
    time = np.arange(0, T_END + STEP / 2, STEP)
    ck, ckb = clocks(time)
    near = np.full_like(time, 0.55 * VDD), np.full_like(time, 0.1 * VDD)
    far = np.full_like(time, 0.6 * VDD + 0.01), np.full_like(time, 0.1 * VDD)
    assert measure.escape_time(time, ck, ckb, [near] * 4, VDD, FIN) is None
    assert measure.escape_time(time, ck, ckb, [far] * 4, VDD, FIN) == pytest.approx(CK_RISES[0], abs=1e-12)


# ---------------------------------------------------------------------------
# Refused runs
# ---------------------------------------------------------------------------

def test_stopped_clock_fails(tmp_path):
    write_run(tmp_path, run(free_from(1.0e-9, 1.0e-9), stop_clock=10e-9))
    code, figures, error = run_script("escape", tmp_path)
    assert code != 0 and not figures
    assert "stands still" in error


def test_missing_column_fails(tmp_path):
    table = run(free_from(1.0e-9, 1.0e-9))
    del table["d2b"]
    write_run(tmp_path, table)
    code, figures, error = run_script("escape", tmp_path)
    assert code != 0 and not figures
    assert "no column d2b" in error


@pytest.mark.parametrize("line", ["1e-9 abc", "1e-9 0.9", ""])
def test_garbled_file_fails(tmp_path, line):
    write_run(tmp_path, run(free_from(1.0e-9, 1.0e-9)))
    rows = (tmp_path / "escape.txt").read_text().splitlines()
    rows[100] = line if line else rows[100][: len(rows[100]) // 2]
    (tmp_path / "escape.txt").write_text("\n".join(rows) + "\n")
    code, figures, _ = run_script("escape", tmp_path)
    assert code != 0 and not figures


def test_start_not_taken_fails(tmp_path):
    table = run(free_from(1.0e-9, 1.0e-9))
    table["d1b"][0] += 5e-3
    write_run(tmp_path, table)
    code, figures, error = run_script("escape", tmp_path)
    assert code != 0 and not figures
    assert "d1b reads" in error


def test_pair_without_its_split_fails(tmp_path):
    table = run(free_from(1.0e-9, 1.0e-9))
    table["d0b"][0] = table["d0"][0]
    write_run(tmp_path, table)
    code, figures, _ = run_script("escape", tmp_path)
    assert code != 0 and not figures


def test_start_of_another_class_fails(tmp_path):
    write_run(tmp_path, run(free_from(1.0e-9, 1.0e-9)), start=1)
    code, figures, error = run_script("escape", tmp_path)
    assert code != 0 and not figures
    assert "the .ic asked for" in error


def test_plan_of_another_run_fails(tmp_path):
    write_run(tmp_path, run(free_from(1.0e-9, 1.0e-9)))
    code, figures, _ = run_script("escape", tmp_path, start=2)
    assert code != 0 and not figures
    code, figures, _ = run_script("escape", tmp_path, fin=1.0e9)
    assert code != 0 and not figures


def test_run_short_of_its_stop_fails(tmp_path):
    table = run(free_from(1.0e-9, 1.0e-9))
    kept = table["time"] <= 20e-9
    write_run(tmp_path, {name: values[kept] for name, values in table.items()})
    code, figures, error = run_script("escape", tmp_path)
    assert code != 0 and not figures
    assert "before tstop" in error
