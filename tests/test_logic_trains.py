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


# ---------------------------------------------------------------------------
# Crossing sweep
# ---------------------------------------------------------------------------

SLOW = logic_trains.CROSSING["slow"]


# In /4 OUTT rises with P0, so an edge meets the early strobe where OUTT lags
# Q0's fall by the strobe's rise or fall delay less the clock delay, and the
# late strobe, with its own delays, from the Q0 rise half a Q0 period on.
def test_critical_points_in_div4():
    points = logic_trains.critical_shifts(4.0, logic_trains.SWEEP_TEST, SLOW)
    assert np.allclose(points, [0.5643e-9, 0.6630e-9, 2.6267e-9, 2.7317e-9], atol=1e-15)


# The closing strobe rises 504 Q0 cycles after the opening one, a whole
# number of rotation cycles, so it meets every OUTT edge at the same distance.
@pytest.mark.parametrize("ratio", [4.0, 3.5, 4.5])
def test_closing_strobe_meets_opening_point(ratio):
    period = logic_trains.Q0_PERIOD
    ratios, _ = logic_trains.ratio_list([(ratio, 2200e-9)], logic_trains.SWEEP_START)
    train = logic_trains.awarot_model.edge_train(ratios, logic_trains.FIN,
                                                 start=logic_trains.SWEEP_START)
    opening = train["q0_fall"][12]
    closing = opening + logic_trains.WINDOW_CYCLES * period
    outt = train["out_rise"]
    after_opening = outt[outt > opening][:8] - opening
    after_closing = outt[outt > closing][:8] - closing
    assert np.allclose(after_opening, after_closing, atol=1e-15)
    assert len(set(np.round(after_opening % period, 15))) == (1 if ratio == 4.0 else 8)


@pytest.mark.parametrize("ratio, span", [(4.0, 4e-9), (3.5, 4e-9), (4.5, 4.5e-9)])
def test_sweep_covers_whole_period_with_fine_steps_at_critical_points(ratio, span):
    points = logic_trains.sweep_points(ratio, SLOW)
    shifts = np.array(sorted({shift for _, shift in points}))
    assert shifts[0] == 0 and span - 50e-12 - 1e-15 <= shifts[-1] < span
    assert np.max(np.diff(shifts)) <= 50e-12 + 1e-15
    for rise in {rise for rise, _ in points}:
        near = np.array(sorted(shift for time, shift in points if time == rise))
        period = ratio * logic_trains.T_IN
        for point in logic_trains.critical_shifts(ratio, rise, SLOW):
            distance = np.mod(near - point + period / 2, period) - period / 2
            for offset in np.arange(-4, 5) * logic_trains.FINE_STEP:
                assert np.min(np.abs(distance - offset)) < 1e-15


# An OUTT shift meets the gate's rise with the OUTT edge of one ring position,
# counted in half input periods from P0. Seven Q0 cycles hold a rotation in
# /3.5 and nine in /4.5, and every position must meet the opening edge.
@pytest.mark.parametrize("ratio", [3.5, 4.5])
def test_rotating_sweep_meets_every_ring_position(ratio):
    rises = sorted({rise for rise, _ in logic_trains.sweep_points(ratio, SLOW)})
    assert len(rises) == round(2 * ratio)
    positions = set()
    for rise in rises:
        for point in logic_trains.critical_shifts(ratio, rise, SLOW):
            halves = (2e-9 + SLOW["rise"] - SLOW["clock"] - point) / 0.5e-9
            if abs(halves - round(halves)) < 0.02:
                positions.add(round(halves) % 8)
    assert positions == set(range(8))


def test_case_file_carries_crossing_delays(tmp_path):
    case = logic_trains.make_case("crossing", [(4.0, None)], logic_trains.one_episode(RISE), 2,
                                  lag=2.7e-9, steady=True, crossing=SLOW)
    path = tmp_path / "crossing.txt"
    logic_trains.write_case(path, case)
    table = np.loadtxt(path, dtype=np.int64)
    delays = table[table[:, 1] == logic_trains.DELAY]
    assert [tuple(row) for row in delays] == [(0, 5, 1595100, 1490100, 863400, 1427700, 1526400)]


# Misses are joined into runs of neighbouring shifts with the same count
def test_crossing_summary_lists_every_miss(tmp_path):
    import logic

    names = [f"crossing_slow_div4_test0_{shift:07.2f}ps" for shift in (10, 20, 30, 40, 50)]
    cases = tmp_path / "cases.list"
    cases.write_text("".join(f"/trains/{name}.txt\n" for name in names))
    output = "".join(f"miss: {names[index]} at 2140.110 ns: tdone 1 tpass 0 tcnt {count}, "
                     "expected tdone 1 tpass 1 tcnt 504 to 504\n"
                     for index, count in ((1, 503), (2, 503), (4, 505)))
    assert logic.crossing_summary(cases, output) == [
        "crossing slow div4 test0: 5 cases, 2 exact, "
        "20.0 to 30.0 ps read 503, 50.0 to 50.0 ps read 505"]
