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
# Known imbalance
# ---------------------------------------------------------------------------

def test_known_imbalance_at_each_hold_end():
    tau = 200e-12
    rows = escape_growth.imbalance(*waves(tau), VDD, FIN)
    expected = np.minimum(1e-5 * np.exp(rows[:, 0] / tau), VDD)
    assert rows[:, 1] == pytest.approx(expected, rel=0.05)


def test_smallest_pair_is_taken():
    time, ck, ckb, pairs = waves(200e-12)
    wide = (pairs[0][0] + 0.1, pairs[0][1] - 0.1)
    rows = escape_growth.imbalance(time, ck, ckb, [wide, *pairs[1:]], VDD, FIN)
    narrow = escape_growth.imbalance(time, ck, ckb, pairs, VDD, FIN)
    assert rows[:, 1] == pytest.approx(narrow[:, 1])


def test_rows_hold_both_clock_sets():
    rows = escape_growth.imbalance(*waves(200e-12), VDD, FIN)
    spacing = np.diff(rows[:, 0])
    assert spacing == pytest.approx(np.full(len(spacing), T_IN / 2), abs=2e-12)


# ---------------------------------------------------------------------------
# Inputs that give no honest table
# ---------------------------------------------------------------------------

def test_stopped_clock_fails():
    time, ck, ckb, pairs = waves(200e-12)
    with pytest.raises(measure.MeasureError):
        escape_growth.imbalance(time, np.zeros_like(ck), ckb, pairs, VDD, FIN)
