# ---------------------------------------------------------------------------
# test_logic_trains.py  reference window count of the logic bench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic_trains  # noqa: E402

RISE = 20.3e-9
EXACT = {4.0: (504, 0), 3.5: (576, 1), 4.5: (448, 2)}


def steady(ratio, seed=3, end=2300e-9):
    return logic_trains.build_trains([(ratio, end)], seed)


# ---------------------------------------------------------------------------
# Known counts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [4.0, 3.5, 4.5])
def test_steady_mode_gives_exact_count(ratio):
    trains = steady(ratio)
    count, tag = EXACT[ratio]
    assert logic_trains.reference(trains, [(0.0, ratio)], RISE) == (count, count, 1, tag)


# Rising edges only: a train with no falling edges still counts 504
def test_counts_rising_edges_of_outt():
    q0_rise = 1e-9 + 4e-9 * np.arange(600)
    trains = {"q0_rise": q0_rise, "q0_fall": q0_rise + 2e-9,
              "outt_rise": q0_rise + 0.15e-9, "outt_fall": np.array([])}
    assert logic_trains.reference(trains, [(0.0, 4.0)], RISE)[:3] == (504, 504, 1)


@pytest.mark.parametrize("edit, count", [(logic_trains.drop_edge, 575),
                                         (logic_trains.add_edge, 577)])
def test_one_edge_more_or_less_fails(edit, count):
    trains = steady(3.5)
    edit(trains, RISE + 1000e-9)
    assert logic_trains.reference(trains, [(0.0, 3.5)], RISE) == (count, count, 0, 3)


def test_edge_dropped_before_window_keeps_exact_count():
    trains = steady(4.5)
    logic_trains.drop_edge(trains, RISE + 10e-9)
    assert logic_trains.reference(trains, [(0.0, 4.5)], RISE)[:3] == (448, 448, 1)


@pytest.mark.parametrize("old, new", [(4.0, 4.5), (4.5, 4.0)])
def test_mode_change_in_window_lies_between_exact_counts(old, new):
    segments = [(old, RISE + 1000e-9), (new, 2300e-9)]
    trains = logic_trains.build_trains(segments, 5)
    modes = logic_trains.mode_events(trains, segments)
    low, high, passed, tag = logic_trains.reference(trains, modes, RISE)
    assert 448 < low <= high < 504
    assert (passed, tag) == (0, 3)


# ---------------------------------------------------------------------------
# Inputs that cannot give a count
# ---------------------------------------------------------------------------

def test_train_ending_inside_window_fails():
    with pytest.raises(logic_trains.CaseError):
        logic_trains.reference(steady(4.0, end=1500e-9), [(0.0, 4.0)], RISE)


def test_test_released_before_result_is_not_judged():
    trains = steady(4.0)
    checks = logic_trains.episode_checks(trains, [(0.0, 4.0)], RISE, RISE + 1000e-9, True, True)
    assert [check[1:4] for check in checks] == [(0, 2, 0), (0, 0, 0)]


def test_case_file_is_in_time_order(tmp_path):
    case = logic_trains.make_case("steady", [(4.0, None)], logic_trains.one_episode(RISE), 2,
                                  steady=True)
    path = tmp_path / "steady.txt"
    logic_trains.write_case(path, case)
    table = np.loadtxt(path, dtype=np.int64)
    assert table.shape[1] == 7
    assert np.all(np.diff(table[:, 0]) >= 0)
    checks = table[table[:, 1] == logic_trains.CHECK]
    assert [tuple(row[2:]) for row in checks[1:3]] == [(1, 1, 504, 504, 0)] * 2


def test_count_past_ten_bits_holds_at_1023():
    trains = steady(3.5)
    logic_trains.double_edges(trains, 0.0)
    assert logic_trains.reference(trains, [(0.0, 3.5)], RISE) == (1023, 1023, 0, 3)
