# ---------------------------------------------------------------------------
# test_measure.py     measurement module and post scripts on known signals
# ---------------------------------------------------------------------------

import math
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
SLEW = 30e-12
SEED = 7

# Synthetic divider timing, seconds
T_START = 0.2e-9            # first rising edge of p0
OUT_DELAY = 200e-12         # phase edge to OUT
OUTT_LEAD = 30e-12          # OUTT ahead of OUT
TAP_DELAY = 20e-12          # p_k to q_k
SELECT_DELAY = 300e-12      # own phase + 2.5 T_in to the select change
RING_DELAY = 400e-12        # OUTT to the ring bits


# ---------------------------------------------------------------------------
# Waveform builders
# ---------------------------------------------------------------------------

def vertices(events, t_end, initial=0.0):
    """Piecewise-linear rail-to-rail wave that crosses VDD/2 exactly at each event time."""
    times, values, level = [0.0], [initial], initial
    for time, target in sorted(events):
        if time + SLEW / 2 >= t_end:
            break
        times += [time - SLEW / 2, time + SLEW / 2]
        values += [level, target]
        level = target
    times.append(t_end)
    values.append(level)
    assert np.all(np.diff(times) > 0), "events closer than one slew"
    return np.array(times), np.array(values)


def square(rises, falls, t_end, initial=0.0):
    events = [(t, VDD) for t in rises] + [(t, 0.0) for t in falls]
    return vertices(events, t_end, initial)


def sample(waves, t_end, extra=3000):
    """Every wave on one non-uniform time grid that holds all their corners."""
    rng = np.random.default_rng(SEED)
    grid = np.concatenate([rng.uniform(0, t_end, extra)] + [times for times, _ in waves.values()])
    grid = np.unique(grid)
    table = {"time": grid}
    for name, (times, values) in waves.items():
        table[name] = np.interp(grid, times, values)
    return table


def write_table(path, table):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(stream, data, fmt="%.10e")


def write_plan(path, plan):
    lines = [f"{key} {' '.join(str(value) for value in values)}" for key, values in plan.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def divider(modes=(4, 4.5, 3.5, 4), change_edges=(24, 40, 56), near=(0, 1, 0), late=(0, 0, 0),
            latency=2, periods=72, settle=8, high=None, drop=(), select_shift=None, ring_shift=None, override=None,
            outt_lead=OUTT_LEAD):
    """Count-bench waveforms of an ideal rotating divider, with its plan."""
    high = high or {}
    select_shift = select_shift or {}
    ring_shift = ring_shift or {}
    override = override or {}

    # Output edges from the phase sequence
    boundaries = [edge + latency + extra for edge, extra in zip(change_edges, late)]
    sources, phase, ratios = [T_START + 4 * T_IN], [0], []
    for n in range(periods):
        ratio = override.get(n, modes[sum(n >= boundary for boundary in boundaries)])
        ratios.append(ratio)
        sources.append(sources[-1] + ratio * T_IN)
        phase.append((phase[-1] + round(2 * (ratio - 4))) % 8)
    edges = np.array(sources) + OUT_DELAY
    t_end = edges[-1] + 3 * T_IN

    # Change times, mid-period or just before an OUTT edge
    changes = []
    for edge, flag in zip(change_edges, near):
        if flag:
            changes.append(edges[edge] - outt_lead - 150e-12)
        else:
            changes.append(edges[edge] - ratios[edge - 1] * T_IN / 2)

    waves = {}
    kept = [n for n in range(periods + 1) if n not in drop]
    waves["out"] = square([edges[n] for n in kept], [edges[n] + high.get(n, 2 * T_IN) for n in kept], t_end)
    waves["outt"] = square(edges - outt_lead, edges - outt_lead + 2 * T_IN, t_end)

    # Phases and taps
    cycles = int(t_end / (4 * T_IN)) + 1
    for k in range(8):
        rises = T_START + k * T_IN / 2 + 4 * T_IN * np.arange(cycles)
        waves[f"p{k}"] = square(rises, rises + 2 * T_IN, t_end)
        waves[f"q{k}"] = square(rises + TAP_DELAY, rises + TAP_DELAY + 2 * T_IN, t_end)

    # Selects and ring
    select_events = {k: [] for k in range(8)}
    ring_events = {k: [] for k in range(8)}
    for n in range(periods):
        if phase[n + 1] == phase[n]:
            continue
        shift = select_shift.get(n, 0.0)
        select_events[phase[n]].append((sources[n] + 2.5 * T_IN + SELECT_DELAY + shift, 0.0))
        select_events[phase[n + 1]].append((sources[n + 1] - 1.5 * T_IN + SELECT_DELAY + shift, VDD))
        moved = edges[n] - outt_lead + RING_DELAY + ring_shift.get(n, 0.0)
        ring_events[phase[n]].append((moved, 0.0))
        ring_events[phase[n + 1]].append((moved, VDD))
    for k in range(8):
        initial = VDD if k == phase[0] else 0.0
        waves[f"s{k}"] = vertices(select_events[k], t_end, initial)
        waves[f"r{k}"] = vertices(ring_events[k], t_end, initial)

    plan = {"fin": [FIN], "vdd": [VDD], "modes": list(modes), "changes": [f"{t:.6e}" for t in changes],
            "near": list(near), "latency": [latency], "settle": [settle]}
    return sample(waves, t_end), plan


def count(table, plan):
    return measure.count_figures(
        table, FIN, VDD, [float(m) for m in plan["modes"]], [float(t) for t in plan["changes"]],
        plan["near"], plan["latency"][0], plan["settle"][0])


def edge_train(ratio, errors, count_edges, falling_errors=None):
    """OUT with rising edge n at n T_out + errors[n mod 8], high for 2 T_in."""
    t_out = ratio * T_IN
    n = np.arange(count_edges)
    rises = T_START + n * t_out + np.asarray(errors)[n % 8]
    falls = T_START + n * t_out + 2 * T_IN
    if falling_errors is not None:
        falls = falls + np.asarray(falling_errors)[n % 8]
    t_end = rises[-1] + 3 * T_IN
    return sample({"out": square(rises, falls, t_end)}, t_end, extra=500), rises


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def test_crossing_exact_on_ramp_with_uneven_points():
    rng = np.random.default_rng(SEED)
    time = np.sort(rng.uniform(0, 1e-9, 200))
    slope = 3.6e9
    value = slope * (time - 0.2e-9)
    rises = measure.rising_edges(time, value, 0.9)
    assert len(rises) == 1
    assert rises[0] == pytest.approx(0.2e-9 + 0.9 / slope, abs=1e-18)
    assert len(measure.falling_edges(time, value, 0.9)) == 0

    falls = measure.falling_edges(time, -value + 1.8, 0.9)
    assert falls[0] == pytest.approx(0.2e-9 + 0.9 / slope, abs=1e-18)


def test_rising_and_falling_edges_are_told_apart():
    table, rises = edge_train(4.5, np.zeros(8), 10)
    found = measure.rising_edges(table["time"], table["out"], VDD / 2)
    assert np.allclose(found, rises, atol=1e-16)
    falls = measure.falling_edges(table["time"], table["out"], VDD / 2)
    assert np.allclose(falls, rises + 2 * T_IN, atol=1e-16)


# ---------------------------------------------------------------------------
# Spurs and phase steps
# ---------------------------------------------------------------------------

def sampled_spurs(rises, falls, t_out, cycles, points=2 ** 18):
    """Both sidebands at each m f_out / 8 from an FFT of the square wave, averaged over each sample."""
    t_cycle = 8 * cycles * t_out
    step = t_cycle / points
    grid = rises[0] + step * np.arange(points + 1)
    level = np.zeros(points)
    for rise, fall in zip(rises, falls):
        level += np.clip(np.minimum(grid[1:], fall) - np.maximum(grid[:-1], rise), 0, None)
    spectrum = np.abs(np.fft.rfft(level / step))
    fundamental = spectrum[8 * cycles]
    lower = np.array([spectrum[(8 - m) * cycles] for m in range(1, 8)]) / fundamental
    upper = np.array([spectrum[(8 + m) * cycles] for m in range(1, 8)]) / fundamental
    return 20 * np.log10(lower), 20 * np.log10(upper)


def judged_pulses(table, settle=8, cycles=2):
    rises = measure.rising_edges(table["time"], table["out"], VDD / 2)
    falls = measure.falling_edges(table["time"], table["out"], VDD / 2)
    judged, ended = measure.rotation_pulses(rises, falls, settle, cycles)
    return rises, falls, judged[:-1], ended


def train_figures(table, ratio, settle=8, cycles=2):
    rises = measure.rising_edges(table["time"], table["out"], VDD / 2)
    falls = measure.falling_edges(table["time"], table["out"], VDD / 2)
    return measure.spur_figures(rises, falls, FIN, ratio, settle, cycles)


def small_angle_dbc(falling, ratio, m):
    """Spur of small falling-edge errors alone: pi |DFT_m| / (8 T_out sin(pi duty))."""
    t_out = ratio * T_IN
    duty = 2 * T_IN / t_out
    amplitude = abs(np.sum(falling * np.exp(-2j * np.pi * m * np.arange(8) / 8)))
    return 20 * math.log10(math.pi * amplitude / (8 * t_out * math.sin(math.pi * duty)))


@pytest.mark.parametrize("ratio", [4.5, 3.5])
def test_falling_errors_alone_give_their_known_spur(ratio):
    falling = np.zeros(8)
    falling[3] = 2e-12
    table, _ = edge_train(ratio, np.zeros(8), 8 + 17, falling_errors=falling)
    figures = train_figures(table, ratio)

    expected = small_angle_dbc(falling, ratio, 1)
    for m in range(1, 8):
        assert figures[f"spur_m{m}_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["worst_dbc"] == pytest.approx(expected, abs=0.05)
    assert figures["step_rms_ps"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("ratio", [4.5, 3.5])
def test_spurs_match_an_fft_of_the_square_wave(ratio):
    rng = np.random.default_rng(SEED)
    rising = rng.normal(0, 3e-12, 8)
    falling = rng.normal(0, 8e-12, 8)
    table, _ = edge_train(ratio, rising, 8 + 17, falling_errors=falling)
    figures = train_figures(table, ratio)

    _, _, rises, falls = judged_pulses(table)
    lower, upper = sampled_spurs(rises, falls, ratio * T_IN, cycles=2)
    for m in range(1, 8):
        assert figures[f"spur_m{m}_dbc"] == pytest.approx(max(lower[m - 1], upper[m - 1]), abs=0.01)
    assert figures["worst_dbc"] == pytest.approx(max(np.max(lower), np.max(upper)), abs=0.01)


@pytest.mark.parametrize("sign, m, larger", [(1, 7, "upper"), (-1, 1, "lower")])
def test_spur_takes_the_larger_sideband_in_either_order(sign, m, larger):
    ratio = 4.5
    rising = np.zeros(8)
    rising[0] = 2e-12
    table, _ = edge_train(ratio, rising, 8 + 17, falling_errors=sign * rising)
    figures = train_figures(table, ratio)

    _, _, rises, falls = judged_pulses(table)
    lower, upper = sampled_spurs(rises, falls, ratio * T_IN, cycles=2)
    wanted, other = (upper[m - 1], lower[m - 1]) if larger == "upper" else (lower[m - 1], upper[m - 1])
    assert wanted > other + 6
    assert figures[f"spur_m{m}_dbc"] == pytest.approx(wanted, abs=0.01)


def test_whole_pulse_shift_reads_as_phase_modulation():
    ratio, amplitude = 4.5, 2e-12
    t_out = ratio * T_IN
    duty = 2 * T_IN / t_out
    errors = amplitude * np.cos(2 * np.pi * np.arange(8) / 8 + 0.4)
    table, _ = edge_train(ratio, errors, 8 + 17, falling_errors=errors)
    figures = train_figures(table, ratio)

    # Sideband line n over the fundamental is the phase deviation pi A / T_out
    # times the pulse spectrum's sin(pi n duty / 8) over sin(pi duty).
    for m in (1, 7):
        shape = max(abs(math.sin(math.pi * n * duty / 8)) for n in (8 - m, 8 + m)) / math.sin(math.pi * duty)
        expected = 20 * math.log10(math.pi * amplitude / t_out * shape)
        assert figures[f"spur_m{m}_dbc"] == pytest.approx(expected, abs=0.05)
    for m in range(2, 7):
        assert figures[f"spur_m{m}_dbc"] < figures["spur_m1_dbc"] - 40


def test_rising_errors_move_steps_and_falling_errors_do_not():
    ratio = 3.5
    rising = np.zeros(8)
    rising[5] = 3e-12
    table, _ = edge_train(ratio, rising, 8 + 17, falling_errors=np.roll(rising, 2) * 4)
    figures = train_figures(table, ratio)
    assert figures["step_rms_ps"] == pytest.approx(1.5, rel=1e-3)


@pytest.mark.parametrize("first, third", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_worst_spur_is_the_largest_in_either_order(first, third):
    ratio = 4.5
    k = np.arange(8)
    falling = first * np.cos(2 * np.pi * k / 8) + third * np.cos(2 * np.pi * 3 * k / 8)
    table, _ = edge_train(ratio, np.zeros(8), 8 + 17, falling_errors=falling)
    figures = train_figures(table, ratio)

    assert figures["spur_m1_dbc"] == pytest.approx(small_angle_dbc(falling, ratio, 1), abs=0.05)
    assert figures["spur_m3_dbc"] == pytest.approx(small_angle_dbc(falling, ratio, 3), abs=0.05)
    worst = max(small_angle_dbc(falling, ratio, 1), small_angle_dbc(falling, ratio, 3))
    assert figures["worst_dbc"] == pytest.approx(worst, abs=0.05)


@pytest.mark.parametrize("ratio", [4.5, 3.5])
def test_prediction_from_delays_matches_the_rotation(ratio):
    rng = np.random.default_rng(SEED + 1)
    rise_delays = 250e-12 + rng.normal(0, 2e-12, 8)
    fall_delays = 240e-12 + rng.normal(0, 5e-12, 8)

    # Output edge n comes from phase n (/4.5) or -n (/3.5), modulo 8.
    order = np.arange(8) if ratio > 4 else -np.arange(8) % 8
    table, _ = edge_train(ratio, rise_delays[order], 8 + 17, falling_errors=fall_delays[order])
    figures = train_figures(table, ratio)

    predicted = measure.predicted_spurs_dbc(rise_delays, fall_delays, T_IN, ratio)
    for m in range(1, 8):
        assert predicted[m - 1] == pytest.approx(figures[f"spur_m{m}_dbc"], abs=0.01)


def test_prediction_refuses_short_delay_lists():
    with pytest.raises(measure.MeasureError):
        measure.predicted_spurs_dbc(np.zeros(7), np.zeros(8), T_IN, 4.5)
    with pytest.raises(measure.MeasureError):
        measure.predicted_spurs_dbc(np.zeros(8), np.zeros(8), T_IN, 4.0)


def test_ideal_train_reads_the_floor_not_a_gap():
    rises, falls = measure.rotation_train(np.zeros(8), np.zeros(8), T_IN, 4.5)
    spurs = measure.square_spurs_dbc(rises, falls, 4.5 * T_IN, cycles=1)
    assert np.all(np.isfinite(spurs)) and np.all(spurs <= -250)


def test_spur_needs_whole_rotation_cycles():
    table, _ = edge_train(4.5, np.zeros(8), 8 + 16)
    with pytest.raises(measure.MeasureError):
        train_figures(table, 4.5)


def test_spur_refuses_a_missing_falling_edge():
    table, _ = edge_train(4.5, np.zeros(8), 8 + 17)
    rises = measure.rising_edges(table["time"], table["out"], VDD / 2)
    falls = measure.falling_edges(table["time"], table["out"], VDD / 2)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.spur_figures(rises, np.delete(falls, 15), FIN, 4.5, 8, 2)
    with pytest.raises(measure.MeasureError, match="does not fall"):
        measure.spur_figures(rises, falls[:23], FIN, 4.5, 8, 2)


def test_spur_refuses_a_wrong_ratio():
    table, _ = edge_train(4.0, np.zeros(8), 8 + 17)
    with pytest.raises(measure.MeasureError, match="not a divide by"):
        train_figures(table, 4.5)


# ---------------------------------------------------------------------------
# Edge count, periods and margins
# ---------------------------------------------------------------------------

def test_count_clean_run():
    table, plan = divider()
    figures = count(table, plan)
    assert figures["edge_error"] == 0
    assert figures["period_errors"] == 0

    # Low time in /3.5 is 1.5 T_in, three phase spacings
    assert figures["min_pulse_ratio"] == pytest.approx(3.0, abs=1e-6)
    assert figures["select_margin_ps"] == pytest.approx(300.0, abs=0.01)

    # /3.5 leaves 2 T_in + tap - (OUT delay - OUTT lead) for the ring
    ring = (2 * T_IN + TAP_DELAY - (OUT_DELAY - OUTT_LEAD) - RING_DELAY) * 1e12
    assert figures["ring_margin_ps"] == pytest.approx(ring, abs=0.01)


def test_dropped_edge():
    table, plan = divider(drop={30})
    figures = count(table, plan)
    assert figures["edge_error"] == -1
    assert figures["period_errors"] == 2


def test_extra_edge():
    table, plan = divider()
    edge = T_START + 4 * T_IN + 20 * 4 * T_IN + OUT_DELAY
    glitch = (table["time"] > edge + 2.8 * T_IN) & (table["time"] < edge + 3.2 * T_IN)
    table["out"] = np.where(glitch, VDD, table["out"])
    figures = count(table, plan)
    assert figures["edge_error"] == 1
    assert figures["period_errors"] == 2


def test_change_one_period_late():
    table, plan = divider(late=(1, 0, 0))
    figures = count(table, plan)
    assert figures["period_errors"] > 0


@pytest.mark.parametrize("late", [0, 1])
def test_near_edge_change_taken_at_either_edge(late):
    table, plan = divider(late=(0, late, 0))
    figures = count(table, plan)
    assert figures["edge_error"] == 0
    assert figures["period_errors"] == 0


def test_near_edge_change_two_late_fails():
    table, plan = divider(late=(0, 2, 0))
    assert count(table, plan)["period_errors"] > 0


@pytest.mark.parametrize("lead", [200e-12, -200e-12])
def test_near_edge_change_placed_by_outt_whichever_side_of_out(lead):
    table, plan = divider(outt_lead=lead)
    assert count(table, plan)["period_errors"] == 0


def test_near_edge_change_one_edge_early_with_lagging_outt_fails():
    table, plan = divider(outt_lead=-200e-12, late=(0, -1, 0))
    assert count(table, plan)["period_errors"] > 0


def test_direct_change_through_divide_by_four_fails():
    table, plan = divider(override={42: 4})
    assert count(table, plan)["period_errors"] > 0


@pytest.mark.parametrize("step, errors", [(0.2, 0), (0.3, 1)])
def test_period_tolerance_is_a_quarter_input_period(step, errors):
    table, plan = divider(override={30: 4.5 + step, 31: 4.5 - step})
    figures = count(table, plan)
    assert figures["edge_error"] == 0
    assert (figures["period_errors"] > 0) == bool(errors)


def test_train_moved_off_its_edges_counts_every_later_period():
    table, plan = divider(override={30: 4.8})
    assert count(table, plan)["period_errors"] > 20


def test_pulse_ratio_of_known_duty():
    table, plan = divider(high={40: 0.3 * T_IN})
    assert count(table, plan)["min_pulse_ratio"] == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.35, 0.25), (0.25, 0.35)])
def test_shortest_pulse_in_either_order(first, second):
    table, plan = divider(high={30: first * T_IN, 50: second * T_IN})
    assert count(table, plan)["min_pulse_ratio"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("shift, margin", [(0.0, 300.0), (100e-12, 225.0), (400e-12, -75.0), (-350e-12, -50.0)])
def test_select_margin_sign(shift, margin):
    table, plan = divider(select_shift={30: shift})
    assert count(table, plan)["select_margin_ps"] == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("shifts", [{28: 150e-12, 33: 50e-12}, {28: 50e-12, 33: 150e-12}])
def test_select_margin_worst_in_either_order(shifts):
    table, plan = divider(select_shift=shifts)
    assert count(table, plan)["select_margin_ps"] == pytest.approx(175.0, abs=0.01)


def test_late_ring_reads_negative():
    table, plan = divider(ring_shift={45: 800e-12})
    ring = (2 * T_IN + TAP_DELAY - (OUT_DELAY - OUTT_LEAD) - RING_DELAY - 800e-12) * 1e12
    assert ring < 0
    assert count(table, plan)["ring_margin_ps"] == pytest.approx(ring, abs=0.01)


@pytest.mark.parametrize("shifts", [{44: 300e-12, 48: 100e-12}, {44: 100e-12, 48: 300e-12}])
def test_ring_margin_worst_in_either_order(shifts):
    table, plan = divider(ring_shift=shifts)
    ring = (2 * T_IN + TAP_DELAY - (OUT_DELAY - OUTT_LEAD) - RING_DELAY - 300e-12) * 1e12
    assert count(table, plan)["ring_margin_ps"] == pytest.approx(ring, abs=0.01)


def test_dead_output_fails_count():
    table, plan = divider()
    table["out"] = np.zeros_like(table["out"])
    with pytest.raises(measure.MeasureError):
        count(table, plan)


def test_output_dying_after_the_anchor_counts_every_missing_period():
    table, plan = divider()
    stop = T_START + 4 * T_IN + 30 * 4 * T_IN
    table["out"] = np.where(table["time"] > stop, 0.0, table["out"])
    figures = count(table, plan)
    assert figures["edge_error"] < -30
    assert figures["period_errors"] > 30


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def startup_run(ratio=4.5, first=5e-9, t_end=60e-9, start_bits="10001000", period_ratio=None,
                two_hot=(), dead=False):
    """OUT from first on, ring forced to start_bits until then, one-hot after."""
    period = (period_ratio or ratio) * T_IN
    rises = np.arange(first, t_end - 2 * T_IN, period)
    waves = {"out": square([] if dead else rises, [] if dead else rises + 2 * T_IN, t_end)}
    for j in range(8):
        events = []
        for n, rise in enumerate(rises):
            bit = int(n % 8 == j or (n in two_hot and (n + 1) % 8 == j))
            events.append((rise + 300e-12, VDD * bit))
        waves[f"r{j}"] = vertices(events, t_end, VDD * int(start_bits[j]))
    return sample(waves, t_end)


def startup_bad(table, ratio=4.5, t_judge=20e-9, t_end=60e-9):
    ring = [table[f"r{j}"] for j in range(8)]
    return measure.bad_periods(table["time"], table["out"], ring, VDD, FIN, ratio, t_judge, t_end)


def test_startup_good():
    assert startup_bad(startup_run()) == 0


def test_startup_dead_output_gives_the_whole_expected_number():
    expected = math.floor(40e-9 / (4.5 * T_IN)) - 1
    assert expected == 13
    assert startup_bad(startup_run(dead=True)) == expected


def test_startup_wrong_ratio_gives_bad_periods():
    assert startup_bad(startup_run(period_ratio=4.0)) == 13


def test_startup_two_hot_ring_counts():
    table = startup_run(two_hot=(10, 11, 12))
    assert startup_bad(table) == 3


# ---------------------------------------------------------------------------
# Supply current
# ---------------------------------------------------------------------------

def power_run(ratio=4.5, settle=8, cycles=2, base=1.5e-3, charge=0.2e-12):
    """Steady current plus a triangular pulse of known charge in the middle of every period."""
    table, rises = edge_train(ratio, np.zeros(8), settle + 8 * cycles + 3)
    time = table["time"]
    width = 100e-12
    peak = 2 * charge / width
    corners, values = [0.0], [-base]
    for rise in rises[:-1]:
        middle = rise + ratio * T_IN / 2
        corners += [middle - width / 2, middle, middle + width / 2]
        values += [-base, -base - peak, -base]
    corners.append(time[-1])
    values.append(-base)
    grid = np.unique(np.concatenate([time, corners]))
    return {"time": grid, "out": np.interp(grid, time, table["out"]), "i(vdd)": np.interp(grid, corners, values)}


def test_power_mean_current():
    table = power_run()
    edges = measure.rising_edges(table["time"], table["out"], VDD / 2)
    current = measure.supply_current(table["time"], table["i(vdd)"], edges, FIN, 4.5, 8, 2)
    expected = 1.5e-3 + 0.2e-12 / (4.5 * T_IN)
    assert current == pytest.approx(expected, rel=1e-6)
    assert current > 0


def test_power_refuses_a_wrong_ratio():
    table = power_run(ratio=4.0)
    edges = measure.rising_edges(table["time"], table["out"], VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.supply_current(table["time"], table["i(vdd)"], edges, FIN, 4.5, 8, 2)


# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------

def test_table_round_trip(tmp_path):
    table, _ = edge_train(4.5, np.zeros(8), 4)
    write_table(tmp_path / "spur.txt", table)
    read = measure.read_table(tmp_path / "spur.txt", ["out"])
    assert np.allclose(read["out"], table["out"])


def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "spur.txt", ["out"])


def test_missing_column(tmp_path):
    (tmp_path / "spur.txt").write_text("time outt\n0 0\n1e-9 1.8\n")
    with pytest.raises(measure.MeasureError, match="no column out"):
        measure.read_table(tmp_path / "spur.txt", ["out"])


@pytest.mark.parametrize("line", ["1e-9 abc", "1e-9", "1e-9 1.8 0.4", "1e-9 nan"])
def test_garbled_line(tmp_path, line):
    (tmp_path / "spur.txt").write_text(f"time out\n0 0\n{line}\n2e-9 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "spur.txt", ["out"])


def test_time_running_backwards(tmp_path):
    (tmp_path / "spur.txt").write_text("time out\n0 0\n2e-9 1.8\n1e-9 0\n")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_table(tmp_path / "spur.txt", ["out"])


def test_missing_plan_key(tmp_path):
    (tmp_path / "spur_plan.txt").write_text("fin 1.6e9\nvdd 1.8\n")
    plan = measure.Plan(tmp_path / "spur_plan.txt")
    with pytest.raises(measure.MeasureError, match="no ratio"):
        plan.positive("ratio")


def test_plan_key_given_twice(tmp_path):
    (tmp_path / "plan.txt").write_text("fin 1.6e9\nfin 1.0e9\n")
    with pytest.raises(measure.MeasureError, match="given twice"):
        measure.Plan(tmp_path / "plan.txt")


@pytest.mark.parametrize("line, read", [("fin 1.6e9 2", "number"), ("settle 8.5", "count"),
                                        ("vdd x", "number"), ("fin -1e9", "positive")])
def test_plan_rejects_bad_values(tmp_path, line, read):
    (tmp_path / "plan.txt").write_text(line + "\n")
    plan = measure.Plan(tmp_path / "plan.txt")
    with pytest.raises(measure.MeasureError):
        getattr(plan, read)(line.split()[0])


# ---------------------------------------------------------------------------
# Post scripts end to end
# ---------------------------------------------------------------------------

def test_count_script(tmp_path):
    table, plan = divider()
    write_table(tmp_path / "count.txt", table)
    write_plan(tmp_path / "count_plan.txt", plan)
    code, figures, _ = run_script("count", tmp_path, fin=FIN, vdd=VDD)
    assert code == 0
    assert figures == pytest.approx({"edge_error": 0, "period_errors": 0, "min_pulse_ratio": 3.0,
                                     "select_margin_ps": 300.0, "ring_margin_ps": 700.0}, abs=0.01)


def test_count_script_dead_output(tmp_path):
    table, plan = divider()
    table["out"] = np.zeros_like(table["out"])
    write_table(tmp_path / "count.txt", table)
    write_plan(tmp_path / "count_plan.txt", plan)
    code, figures, message = run_script("count", tmp_path)
    assert code != 0 and figures == {} and "rising edges" in message


def test_count_script_plan_of_another_run(tmp_path):
    table, plan = divider()
    write_table(tmp_path / "count.txt", table)
    write_plan(tmp_path / "count_plan.txt", plan)
    code, figures, _ = run_script("count", tmp_path, fin=1.0e9)
    assert code != 0 and figures == {}


def write_startup(folder, bits, start_bits="10001000", dead=False):
    write_table(folder / "startup.txt", startup_run(start_bits=start_bits, dead=dead))
    write_plan(folder / "startup_plan.txt", {"fin": [FIN], "vdd": [VDD], "ratio": [4.5], "ring": [bits],
                                             "tjudge": [20e-9], "tend": [60e-9]})


def test_startup_script(tmp_path):
    write_startup(tmp_path, "10001000")
    code, figures, _ = run_script("startup", tmp_path, fin=FIN, vdd=VDD, ratio=4.5)
    assert code == 0 and figures == {"bad_periods": 0}


def test_startup_script_dead_output(tmp_path):
    write_startup(tmp_path, "ramp", dead=True)
    code, figures, _ = run_script("startup", tmp_path)
    assert code == 0 and figures == {"bad_periods": 13}


def test_startup_script_ic_not_taken(tmp_path):
    write_startup(tmp_path, "11000000")
    code, figures, message = run_script("startup", tmp_path)
    assert code != 0 and figures == {} and "10001000" in message


def test_startup_script_data_short_of_tend(tmp_path):
    write_startup(tmp_path, "10001000")
    write_plan(tmp_path / "startup_plan.txt", {"fin": [FIN], "vdd": [VDD], "ratio": [4.5], "ring": ["10001000"],
                                               "tjudge": [20e-9], "tend": [80e-9]})
    code, figures, _ = run_script("startup", tmp_path)
    assert code != 0 and figures == {}


def write_spur(folder, table, ratio=4.5):
    write_table(folder / "spur.txt", table)
    write_plan(folder / "spur_plan.txt", {"fin": [FIN], "vdd": [VDD], "ratio": [ratio], "settle": [8],
                                          "cycles": [2]})


def test_spur_script(tmp_path):
    falling = np.zeros(8)
    falling[6] = 2e-12
    table, _ = edge_train(4.5, np.zeros(8), 8 + 17, falling_errors=falling)
    write_spur(tmp_path, table)
    code, figures, _ = run_script("spur", tmp_path, fin=FIN, ratio=4.5)
    assert code == 0
    assert set(figures) == {f"spur_m{m}_dbc" for m in range(1, 8)} | {"worst_dbc", "step_rms_ps"}
    assert figures["worst_dbc"] == pytest.approx(small_angle_dbc(falling, 4.5, 1), abs=0.05)
    assert figures["step_rms_ps"] == pytest.approx(0.0, abs=1e-5)


def test_spur_script_dead_output(tmp_path):
    table, _ = edge_train(4.5, np.zeros(8), 8 + 17)
    table["out"] = np.full_like(table["out"], VDD)
    write_spur(tmp_path, table)
    code, figures, _ = run_script("spur", tmp_path)
    assert code != 0 and figures == {}


def test_spur_script_missing_column(tmp_path):
    table, _ = edge_train(4.5, np.zeros(8), 8 + 17)
    write_spur(tmp_path, {"time": table["time"], "outt": table["out"]})
    code, figures, message = run_script("spur", tmp_path)
    assert code != 0 and figures == {} and "no column out" in message


def test_spur_script_missing_plan_key(tmp_path):
    table, _ = edge_train(4.5, np.zeros(8), 8 + 17)
    write_spur(tmp_path, table)
    write_plan(tmp_path / "spur_plan.txt", {"fin": [FIN], "vdd": [VDD], "ratio": [4.5], "settle": [8]})
    code, figures, message = run_script("spur", tmp_path)
    assert code != 0 and figures == {} and "cycles" in message


def write_power(folder, table):
    write_table(folder / "power.txt", table)
    write_plan(folder / "power_plan.txt", {"fin": [FIN], "vdd": [VDD], "ratio": [4.5], "settle": [8],
                                           "cycles": [2]})


def test_power_script(tmp_path):
    write_power(tmp_path, power_run())
    code, figures, _ = run_script("power", tmp_path, fin=FIN, vdd=VDD, ratio=4.5)
    assert code == 0
    assert figures["idd_ma"] == pytest.approx(1e3 * (1.5e-3 + 0.2e-12 / (4.5 * T_IN)), rel=1e-6)


def test_power_script_dead_output(tmp_path):
    table = power_run()
    table["out"] = np.zeros_like(table["out"])
    write_power(tmp_path, table)
    code, figures, _ = run_script("power", tmp_path)
    assert code != 0 and figures == {}


def test_power_script_garbled_line(tmp_path):
    write_power(tmp_path, power_run())
    lines = (tmp_path / "power.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "power.txt").write_text("\n".join(lines) + "\n")
    code, figures, message = run_script("power", tmp_path)
    assert code != 0 and figures == {} and ":41:" in message


def test_script_without_folder(tmp_path):
    code, figures, message = run_script("spur", tmp_path / "absent")
    assert code != 0 and figures == {} and "cannot read" in message


# ---------------------------------------------------------------------------
# Core bench of per-phase delays
# ---------------------------------------------------------------------------

def held_phase(k, rise_delay, fall_delay, periods=5, start_cycle=0):
    """OUT with the selection held at phase k: rising k T_in / 2 + delay every 4 T_in."""
    origin = (4 * start_cycle + 2) * T_IN + k * T_IN / 2
    rises = origin + rise_delay + 4 * T_IN * np.arange(periods)
    falls = origin + 2 * T_IN + fall_delay + 4 * T_IN * np.arange(periods)
    t_end = rises[-1] + 3 * T_IN
    return sample({"out": square(rises, falls, t_end)}, t_end, extra=500)


def write_phases(folder, rise_delays, fall_delays, starts=None, skip=None):
    starts = starts or [0] * 8
    for k in range(8):
        if k == skip:
            continue
        write_table(folder / f"phases_{k}.txt", held_phase(k, rise_delays[k], fall_delays[k], start_cycle=starts[k]))
    write_plan(folder / "phases_plan.txt", {"fin": [FIN], "vdd": [VDD], "tjudge": [1e-9]})


def test_phases_script(tmp_path):
    rng = np.random.default_rng(SEED + 2)
    rise_delays = 280e-12 + rng.normal(0, 2e-12, 8)
    fall_delays = 300e-12 + rng.normal(0, 3e-12, 8)
    write_phases(tmp_path, rise_delays, fall_delays, starts=[0, 1, 0, 2, 1, 0, 3, 1])
    code, figures, message = run_script("phases", tmp_path, fin=FIN, vdd=VDD)
    assert code == 0, message

    for k in range(8):
        assert figures[f"rise{k}_ps"] == pytest.approx(rise_delays[k] * 1e12, abs=1e-3)
        assert figures[f"fall{k}_ps"] == pytest.approx(fall_delays[k] * 1e12, abs=1e-3)
    steps = np.diff(np.append(rise_delays, rise_delays[0]))
    assert figures["step_rms_ps"] == pytest.approx(1e12 * np.sqrt(np.mean(steps ** 2)), abs=1e-3)
    assert figures["phase_spread_ps"] == pytest.approx(1e12 * np.ptp(rise_delays), abs=1e-3)

    # The prediction must agree with a rotation run built from the same delays.
    for ratio, name in ((3.5, "div3p5"), (4.5, "div4p5")):
        order = np.arange(8) if ratio > 4 else -np.arange(8) % 8
        table, _ = edge_train(ratio, rise_delays[order], 8 + 17, falling_errors=fall_delays[order])
        rotation = train_figures(table, ratio)
        assert figures[f"predicted_{name}_dbc"] == pytest.approx(rotation["worst_dbc"], abs=0.01)


def test_phases_script_delays_across_the_period_boundary(tmp_path):
    rise_delays = T_IN - 1e-12 + np.array([0, 2e-12, 0, 2e-12, 0, 2e-12, 0, 2e-12])
    write_phases(tmp_path, rise_delays, np.full(8, 300e-12))
    code, figures, message = run_script("phases", tmp_path)
    assert code == 0, message
    assert figures["phase_spread_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures["step_rms_ps"] == pytest.approx(2.0, abs=1e-3)


def test_phases_script_missing_phase(tmp_path):
    write_phases(tmp_path, np.full(8, 280e-12), np.full(8, 300e-12), skip=5)
    code, figures, message = run_script("phases", tmp_path)
    assert code != 0 and figures == {} and "phases_5" in message


def test_phases_script_output_not_dividing_by_four(tmp_path):
    write_phases(tmp_path, np.full(8, 280e-12), np.full(8, 300e-12))
    table = held_phase(3, 280e-12, 300e-12)
    table["out"] = np.where((table["time"] > 5.2e-9) & (table["time"] < 7.0e-9), 0.0, table["out"])
    write_table(tmp_path / "phases_3.txt", table)
    code, figures, message = run_script("phases", tmp_path)
    assert code != 0 and figures == {} and "phase 3" in message
