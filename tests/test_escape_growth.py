# ---------------------------------------------------------------------------
# test_escape_growth.py  growth fit of the latch imbalance
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import escape_growth  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
FIN = 1.6e9
T_IN = 1 / FIN


def square(time, delay):
    """Clock of period T_in, high for the first half after delay."""
    return np.where(((time - delay) % T_IN) < T_IN / 2, VDD, 0.0)


def waves(tau, start=1e-5):
    time = np.arange(0, 20 * T_IN, 1e-12)
    ck, ckb = square(time, 0.25 * T_IN), square(time, 0.75 * T_IN)
    difference = np.minimum(start * np.exp(time / tau), VDD)
    middle = VDD / 2 * np.ones_like(time)
    pairs = [(middle + difference / 2, middle - difference / 2) for _ in range(4)]
    return time, ck, ckb, pairs


# ---------------------------------------------------------------------------
# Known growth
# ---------------------------------------------------------------------------

def test_known_time_constant():
    tau = 200e-12
    rows = escape_growth.imbalance(*waves(tau), VDD, FIN)
    per_period, fitted = escape_growth.growth(rows, FIN)
    assert fitted == pytest.approx(tau, rel=0.02)
    assert per_period == pytest.approx(np.exp(T_IN / tau), rel=0.05)


def test_faster_growth_reads_larger():
    slow = escape_growth.growth(escape_growth.imbalance(*waves(400e-12), VDD, FIN), FIN)[0]
    fast = escape_growth.growth(escape_growth.imbalance(*waves(200e-12), VDD, FIN), FIN)[0]
    assert fast == pytest.approx(slow ** 2, rel=0.1)


def test_rows_hold_both_clock_sets():
    rows = escape_growth.imbalance(*waves(200e-12), VDD, FIN)
    spacing = np.diff(rows[:, 0])
    assert spacing == pytest.approx(np.full(len(spacing), T_IN / 2), abs=2e-12)


# ---------------------------------------------------------------------------
# Inputs that give no honest figure
# ---------------------------------------------------------------------------

def test_shrinking_imbalance_fails():
    time, ck, ckb, _ = waves(200e-12)
    difference = 0.2 * np.exp(-time / 300e-12)
    pairs = [(VDD / 2 + difference / 2, VDD / 2 - difference / 2) for _ in range(4)]
    with pytest.raises(measure.MeasureError):
        escape_growth.growth(escape_growth.imbalance(time, ck, ckb, pairs, VDD, FIN), FIN)


def test_stuck_pairs_fail():
    time, ck, ckb, _ = waves(200e-12)
    pairs = [(np.full_like(time, VDD), np.full_like(time, VDD)) for _ in range(4)]
    with pytest.raises(measure.MeasureError):
        escape_growth.growth(escape_growth.imbalance(time, ck, ckb, pairs, VDD, FIN), FIN)


def test_stopped_clock_fails():
    time, ck, ckb, pairs = waves(200e-12)
    with pytest.raises(measure.MeasureError):
        escape_growth.imbalance(time, np.zeros_like(ck), ckb, pairs, VDD, FIN)
