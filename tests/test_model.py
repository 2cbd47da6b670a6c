# ---------------------------------------------------------------------------
# test_model.py       spur model: edge trains, known spurs, bad inputs
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import awarot_model as model  # noqa: E402
import measure  # noqa: E402

FIN = 1.6e9
T_IN = 1 / FIN
LATE = 0.5e-12


def one_late(phase, delay=LATE):
    delays = np.zeros(8)
    delays[phase] = delay
    return delays


def dbc(value):
    return 20 * math.log10(value)


# ---------------------------------------------------------------------------
# Edge trains
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [3.5, 4.0, 4.5])
def test_ideal_train(ratio):
    train = model.edge_train([ratio] * 20, FIN)
    assert np.allclose(np.diff(train["out_rise"]), ratio * T_IN, rtol=0, atol=1e-18)
    assert np.allclose(train["out_fall"] - train["out_rise"], 2 * T_IN, rtol=0, atol=1e-18)
    assert len(train["out_rise"]) == len(train["out_fall"]) == 20


def test_rotation_direction():
    up = model.edge_train([4.5] * 8, FIN, rise_delays=one_late(1))
    down = model.edge_train([3.5] * 8, FIN, rise_delays=one_late(1))
    late_up = np.flatnonzero(np.abs(up["out_rise"] - np.arange(8) * 4.5 * T_IN) > 1e-15)
    late_down = np.flatnonzero(np.abs(down["out_rise"] - np.arange(8) * 3.5 * T_IN) > 1e-15)
    assert late_up.tolist() == [1] and late_down.tolist() == [7]
    assert up["out_rise"][1] - 4.5 * T_IN == pytest.approx(LATE, abs=1e-18)


def test_falling_delays_move_falls_only():
    train = model.edge_train([4.5] * 8, FIN, fall_delays=one_late(3))
    assert np.allclose(train["out_rise"], np.arange(8) * 4.5 * T_IN, rtol=0, atol=1e-18)
    assert train["out_fall"][3] - train["out_rise"][3] == pytest.approx(2 * T_IN + LATE, abs=1e-18)


def test_mode_change_and_q0():
    ratios = [4.0] * 3 + [4.5] * 2 + [3.5] * 2
    train = model.edge_train(ratios, FIN, start=1e-9)
    periods = np.diff(train["out_rise"]) / T_IN
    assert np.allclose(periods, ratios[:-1])
    end = 1e-9 + sum(ratios) * T_IN
    assert np.allclose(np.diff(train["q0_rise"]), 4 * T_IN)
    assert train["q0_rise"][0] == pytest.approx(1e-9)
    assert train["q0_rise"][-1] <= end and train["q0_rise"][-1] + 4 * T_IN > end
    assert np.all(train["q0_fall"] <= end)


def test_jitter_is_seeded_and_sized():
    ideal = model.edge_train([4.5] * 4000, FIN)
    first = model.edge_train([4.5] * 4000, FIN, jitter_rms=1e-12, seed=3)
    again = model.edge_train([4.5] * 4000, FIN, jitter_rms=1e-12, seed=3)
    other = model.edge_train([4.5] * 4000, FIN, jitter_rms=1e-12, seed=4)
    assert np.array_equal(first["out_rise"], again["out_rise"])
    assert not np.array_equal(first["out_rise"], other["out_rise"])
    assert np.std(first["out_rise"] - ideal["out_rise"]) == pytest.approx(1e-12, rel=0.05)
    assert np.std(first["out_fall"] - ideal["out_fall"]) == pytest.approx(1e-12, rel=0.05)


# ---------------------------------------------------------------------------
# Known spurs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [3.5, 4.5])
@pytest.mark.parametrize("phase", [0, 3, 6])
def test_step_equation_of_one_late_phase(ratio, phase):
    t_out = ratio * T_IN
    errors = one_late(phase)[model.rotation_phases(ratio)]
    spurs = model.step_spurs_dbc(errors, t_out)
    assert spurs == pytest.approx([dbc(2 * math.pi * LATE / (8 * t_out))] * 7, abs=1e-9)


@pytest.mark.parametrize("ratio", [3.5, 4.5])
def test_square_wave_of_one_late_rising_edge(ratio):
    # Rising edges only: every sideband is d / (8 T_out) against sin(pi D) / pi.
    t_out, duty = ratio * T_IN, 2 / ratio
    spurs = model.spurs_dbc(one_late(2), None, FIN, ratio)
    expected = dbc(2 * math.pi * LATE / (8 * t_out)) - dbc(2 * math.sin(math.pi * duty))
    assert spurs == pytest.approx([expected] * 7, abs=0.01)


@pytest.mark.parametrize("ratio", [3.5, 4.5])
@pytest.mark.parametrize("sign", [1, -1])
def test_square_wave_of_one_late_pulse(ratio, sign):
    # Both edges: the sideband of line 8 +- m carries the pulse's own factor.
    # A small delay keeps the second-order terms out of a near cancellation.
    t_out, duty, late = ratio * T_IN, 2 / ratio, LATE / 10
    spurs = model.spurs_dbc(one_late(5, late), sign * one_late(5, late), FIN, ratio)
    for m in range(1, 8):
        shares = []
        for side in (1 + m / 8, 1 - m / 8):
            turn = 1 - sign * np.exp(-2j * math.pi * side * duty)
            shares.append(abs(turn) / (2 * math.sin(math.pi * duty)))
        expected = dbc(2 * math.pi * late / (8 * t_out) * max(shares))
        assert spurs[m - 1] == pytest.approx(expected, abs=0.01)


def test_factor_of_two_shows():
    single = model.spurs_dbc(one_late(4), one_late(4), FIN, 3.5)
    double = model.spurs_dbc(one_late(4, 2 * LATE), one_late(4, 2 * LATE), FIN, 3.5)
    assert double - single == pytest.approx([dbc(2)] * 7, abs=0.01)


def test_sampled_square_wave_agrees():
    rng = np.random.default_rng(11)
    rises, falls = rng.normal(0, 2e-12, 8), rng.normal(0, 2e-12, 8)
    ratio = 4.5
    t_cycle = 8 * ratio * T_IN
    train = model.edge_train([ratio] * 8, FIN, rises, falls, start=5e-12)

    # Each sample holds the share of its interval that OUT is high.
    points = 2 ** 20
    grid = np.arange(points + 1) * t_cycle / points
    high = np.zeros(points)
    for rise, fall in zip(train["out_rise"], train["out_fall"]):
        high += np.clip(np.minimum(grid[1:], fall) - np.maximum(grid[:-1], rise), 0, None)
    lines = np.abs(np.fft.rfft(high / (t_cycle / points)))
    sidebands = np.maximum(lines[8 - np.arange(1, 8)], lines[8 + np.arange(1, 8)]) / lines[8]
    assert model.spurs_dbc(rises, falls, FIN, ratio) == pytest.approx(20 * np.log10(sidebands), abs=0.05)


def test_model_matches_the_bench_measurement():
    rng = np.random.default_rng(5)
    rises, falls = rng.normal(0, 2e-12, 8), rng.normal(0, 2e-12, 8)
    for ratio in (3.5, 4.5):
        train = model.edge_train([ratio] * 14, FIN, rises, falls)
        measured = measure.spur_figures(train["out_rise"], train["out_fall"], FIN, ratio, settle=3, cycles=1)
        spurs = model.spurs_dbc(rises, falls, FIN, ratio)
        assert max(spurs) == pytest.approx(measured["worst_dbc"], abs=1e-6)
        steps = np.diff(np.append(rises, rises[0]))
        assert measured["step_rms_ps"] == pytest.approx(1e12 * np.sqrt(np.mean(steps ** 2)), abs=1e-6)
        assert model.step_rms(rises) == pytest.approx(1e-12 * measured["step_rms_ps"], abs=1e-18)


def test_ideal_delays_have_no_spur():
    values = model.figures(np.full(8, 300e-12), np.full(8, 320e-12), FIN)
    assert values["worst_dbc"] < -250
    assert values["step_rms_ps"] == pytest.approx(0, abs=1e-9)


def test_figures_of_a_known_pattern():
    values = model.figures(one_late(1), one_late(1), FIN)
    assert values["worst_dbc"] == max(values["div3p5_worst_dbc"], values["div4p5_worst_dbc"])
    assert values["step_rms_ps"] == pytest.approx(1e12 * LATE * math.sqrt(2 / 8))


# ---------------------------------------------------------------------------
# Noise floor and delays
# ---------------------------------------------------------------------------

def test_floor_and_jitter():
    f_out = FIN / 3.5
    jitter = model.jitter_from_floor(-145, f_out)
    assert jitter ** 2 / f_out == pytest.approx(3.8e-34, rel=0.02)
    assert model.floor_from_jitter(jitter, f_out) == pytest.approx(-145)
    values = model.figures(np.zeros(8), np.zeros(8), FIN, floor_dbc_hz=-150)
    assert values["div4p5_floor_dbc_hz"] == pytest.approx(-150)
    assert values["div3p5_floor_dbc_hz"] == pytest.approx(-150 + 10 * math.log10(4.5 / 3.5))


def test_falls_taken_modulo_the_input_period():
    rises = np.full(8, T_IN - 2e-12)
    falls = np.full(8, 20e-12) + one_late(2)
    aligned = model.align_falls(rises, falls, T_IN)
    assert aligned == pytest.approx(falls + T_IN, abs=1e-18)


def test_delays_file_round_trip(tmp_path):
    rises, falls = 1e-12 * np.arange(8), 2e-12 * np.arange(8)
    model.write_delays(tmp_path / "delays.txt", FIN, rises, falls, "test")
    fin, read_rises, read_falls = model.read_delays(tmp_path / "delays.txt")
    assert fin == FIN
    assert read_rises == pytest.approx(rises, abs=1e-18)
    assert read_falls == pytest.approx(falls, abs=1e-18)


# ---------------------------------------------------------------------------
# Bad inputs
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    dict(ratios=[4.5] * 8, fin=FIN, rise_delays=np.zeros(7)),
    dict(ratios=[4.5] * 8, fin=FIN, fall_delays=[0, 0, 0, 0, 0, 0, 0, math.nan]),
    dict(ratios=[4.5] * 8, fin=FIN, rise_delays="late"),
    dict(ratios=[5.0] * 8, fin=FIN),
    dict(ratios=[], fin=FIN),
    dict(ratios=[4.5] * 8, fin=0),
    dict(ratios=[4.5] * 8, fin="fast"),
    dict(ratios=[4.5] * 8, fin=FIN, jitter_rms=-1e-12),
    dict(ratios=[4.5] * 8, fin=FIN, start=math.inf),
])
def test_edge_train_refuses(arguments):
    with pytest.raises(model.ModelError):
        model.edge_train(**arguments)


def test_spurs_refuse_a_ratio_that_does_not_rotate():
    with pytest.raises(model.ModelError):
        model.spurs_dbc(np.zeros(8), np.zeros(8), FIN, 4.0)
    with pytest.raises(model.ModelError):
        model.step_spurs_dbc(np.zeros(6), 3.5 * T_IN)


def test_missing_delays_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_delays(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "fin 1.6e9\nrise_ps 1 2 3 4 5 6 7\nfall_ps 1 2 3 4 5 6 7 8\n",
    "fin 1.6e9\nrise_ps 1 2 3 4 5 6 7 x\nfall_ps 1 2 3 4 5 6 7 8\n",
    "fin 1.6e9\nrise_ps 1 2 3 4 5 6 7 8\n",
    "fin -1\nrise_ps 1 2 3 4 5 6 7 8\nfall_ps 1 2 3 4 5 6 7 8\n",
    "fin 1.6e9\nrise_ps 1 2 3 4 5 6 7 nan\nfall_ps 1 2 3 4 5 6 7 8\n",
])
def test_garbled_delays_file(tmp_path, text):
    (tmp_path / "delays.txt").write_text(text)
    with pytest.raises(measure.MeasureError):
        model.read_delays(tmp_path / "delays.txt")


def test_figure_missing_from_a_log(tmp_path):
    (tmp_path / "run.log").write_text("floor_dbc_hz = -150\nfloor_dbc_hz = -151\n")
    with pytest.raises(model.ModelError):
        model.read_figure(tmp_path / "run.log", "floor_dbc_hz")
    with pytest.raises(model.ModelError):
        model.read_figure(tmp_path / "run.log", "idd_ma")
    with pytest.raises(model.ModelError):
        model.read_figure(tmp_path / "absent.log", "idd_ma")


# ---------------------------------------------------------------------------
# Model bench deck
# ---------------------------------------------------------------------------

def test_deck_blocks_leave_out_the_given_core():
    import model_bench

    text = "\n".join(model_bench.blocks(model_bench.TOP, {"core", "receiver"})).lower()
    assert ".subckt awarot" in text and ".subckt inbuf" in text and ".subckt ring8" in text
    assert ".subckt core" not in text and ".include" not in text
    assert "xcore" in text


def test_deck_refuses_a_netlist_without_core(tmp_path):
    import model_bench

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt receiver INP INN A B VDD VSS\n.ends receiver\n")
    with pytest.raises(measure.MeasureError):
        model_bench.write_deck(tmp_path, tmp_path / "header.spice", netlist, FIN)


# ---------------------------------------------------------------------------
# Phases bench
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [280e-12, T_IN - 1e-12])
def test_phases_script_prints_the_model(tmp_path, offset):
    import test_measure

    rng = np.random.default_rng(9)
    rises = offset + rng.normal(0, 2e-12, 8)
    falls = np.mod(offset + 30e-12 + rng.normal(0, 2e-12, 8), T_IN)
    test_measure.write_phases(tmp_path, rises, falls)
    code, figures, message = test_measure.run_script("phases", tmp_path, fin=FIN)
    assert code == 0, message

    expected = model.figures(rises, model.align_falls(rises, falls, T_IN), FIN)
    assert figures["model_worst_dbc"] == pytest.approx(expected["worst_dbc"], abs=0.01)
    assert figures["model_div3p5_dbc"] == pytest.approx(expected["div3p5_worst_dbc"], abs=0.01)
    fin, read_rises, read_falls = model.read_delays(tmp_path / "delays.txt")
    assert np.mod(read_rises - rises + T_IN / 2, T_IN) - T_IN / 2 == pytest.approx(np.zeros(8), abs=1e-17)
    assert np.mean(read_falls - read_rises) == pytest.approx(30e-12, abs=2e-12)
