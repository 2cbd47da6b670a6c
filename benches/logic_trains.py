# ---------------------------------------------------------------------------
# logic_trains.py     edge trains and checks for the test-mode testbench
# ---------------------------------------------------------------------------

import argparse
import itertools
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import awarot_model  # noqa: E402

FIN = 1.0e9
T_IN = 1 / FIN
Q0_PERIOD = 4 * T_IN
WINDOW_CYCLES = 504
OPEN_CYCLES = 8
STROBE_CYCLES = 4
EXACT = {4.0: 504, 3.5: 576, 4.5: 448}
MODE_BITS = {4.0: (0, 0), 4.5: (1, 0), 3.5: (0, 1)}
MODE_TAG = {4.0: 0, 3.5: 1, 4.5: 2}
NO_TAG = 3
DONT_CARE = 2
COUNT_MAX = 1023

# OUTT lags OUT by 113 ps (ff_cold) to 184 ps (ss_cold) in the extracted core
LAGS = (113e-12, 148e-12, 184e-12)

# Per-phase delays of a few ps, about the spread of the worst mismatch seed,
# and the model's edge jitter at the noise-floor limit
RISE_DELAYS = np.array([0.0, 1.8, -1.2, 2.5, -0.6, 1.1, -2.2, 0.4]) * 1e-12
FALL_DELAYS = np.array([0.3, -1.5, 2.1, -0.9, 1.4, -2.6, 0.8, -0.2]) * 1e-12
FLOOR_DBC_HZ = -145
JITTER_RMS = awarot_model.jitter_from_floor(FLOOR_DBC_HZ, FIN / awarot_model.NOISE_RATIO)

# Decoded mode bits change 2 output periods before the first period of the
# new length, 100 ps after the OUTT edge that clocks modectl.
MODE_LEAD_PERIODS = 2
MODE_CLOCK_TO_Q = 100e-12

# A TEST episode is judged 530 Q0 cycles after TEST rises and released at 540,
# which leaves 18 cycles for the synchronisers after the 512 of the window.
DONE_BY_CYCLES = 530
NOT_DONE_CYCLES = 510
HIGH_CYCLES = 540
LOW_TIME = 60e-9

# Window starts the reference accepts, Q0 edges after TEST rises
FIRST_EDGE = OPEN_CYCLES
LAST_EDGE = OPEN_CYCLES + 8

# Event kinds of the train files
Q0, OUTT, TEST, MODE, CHECK, DELAY = 0, 1, 2, 3, 4, 5

# Routed delays of the window crossing, late (5 % derate), from the routed
# design of flow/run.sh timed by OpenSTA at its slow and fast Liberty corners.
# The early strobe is launched by Q0 falling at the pin and the late one by
# the Q0 rise after it, and each reaches its first synchroniser stage with its
# flop's rise and fall delays, while OUTT rising at the pin reaches the early
# stage's clock (the late stage's within 5 ps). Start and stop both take the
# rise delay. The values are typed in, so they must be taken again after any
# change of the RTL or the flow.
CROSSING = {
    "slow": {"rise": 1.5951e-9, "fall": 1.4901e-9, "late_rise": 1.4277e-9,
             "late_fall": 1.5264e-9, "clock": 0.8634e-9},
    "fast": {"rise": 0.6171e-9, "fall": 0.5726e-9, "late_rise": 0.5019e-9,
             "late_fall": 0.5262e-9, "clock": 0.3425e-9},
}

# Sweep of the Q0 to OUTT phase, as OUTT's delay after Q0 rises at the pins
RELEASE_EDGES = 2
SWEEP_START = 1e-9
SWEEP_TEST = 20.11e-9
SWEEP_STEP = 50e-12
FINE_STEP = 2e-12
FINE_SPAN = 8e-12


class CaseError(Exception):
    """A case whose trains cannot be built as asked."""


# ---------------------------------------------------------------------------
# Trains
# ---------------------------------------------------------------------------

def ratio_list(segments, start):
    """One ratio per output period from (ratio, until) segments in seconds."""
    ratios, firsts = [], []
    time = start
    for ratio, until in segments:
        firsts.append(len(ratios))
        while time < until:
            ratios.append(ratio)
            time += ratio * T_IN
    return ratios, firsts


def build_trains(segments, seed, step=0, lag=LAGS[1], start=1e-9):
    """Q0 and OUTT edges, OUTT started step phases late and lagging OUT by lag.

    The model starts OUT on phase 0, so a later start phase is a shift of
    OUT, with the per-phase delays rolled to follow the phase.
    """
    ratios, firsts = ratio_list(segments, start)
    train = awarot_model.edge_train(ratios, FIN,
                                    rise_delays=np.roll(RISE_DELAYS, -step),
                                    fall_delays=np.roll(FALL_DELAYS, -step),
                                    jitter_rms=JITTER_RMS, seed=seed, start=start)
    shift = step * T_IN / 2 + lag
    rise = train["out_rise"] + shift
    fall = train["out_fall"] + shift
    if not np.all(fall > rise) or not np.all(rise[1:] > fall[:-1]):
        raise CaseError("OUT edges out of order")
    return {
        "ratios": np.array(ratios),
        "firsts": firsts,
        "q0_rise": train["q0_rise"],
        "q0_fall": train["q0_fall"],
        "outt_rise": rise,
        "outt_fall": fall,
    }


def drop_edge(trains, time):
    """Remove the first OUTT rising edge after time, and the fall before it."""
    index = int(np.searchsorted(trains["outt_rise"], time))
    trains["outt_rise"] = np.delete(trains["outt_rise"], index)
    trains["outt_fall"] = np.delete(trains["outt_fall"], index - 1)


def add_edge(trains, time):
    """Insert a 400 ps pulse into the low time after the first fall after time."""
    index = int(np.searchsorted(trains["outt_fall"], time))
    fall = trains["outt_fall"][index]
    trains["outt_rise"] = np.sort(np.append(trains["outt_rise"], fall + 0.5e-9))
    trains["outt_fall"] = np.sort(np.append(trains["outt_fall"], fall + 0.9e-9))


def double_edges(trains, time):
    """A 400 ps pulse in the low time of every period after time."""
    falls = trains["outt_fall"][trains["outt_fall"] > time][:-1]
    trains["outt_rise"] = np.sort(np.concatenate([trains["outt_rise"], falls + 0.5e-9]))
    trains["outt_fall"] = np.sort(np.concatenate([trains["outt_fall"], falls + 0.9e-9]))


def stop_edges(trains, time):
    """OUTT held low from the first fall after time."""
    trains["outt_fall"] = trains["outt_fall"][: int(np.searchsorted(trains["outt_fall"], time)) + 1]
    trains["outt_rise"] = trains["outt_rise"][trains["outt_rise"] < trains["outt_fall"][-1]]


def start_edges(trains, time):
    """OUTT held low until the first rise after time."""
    trains["outt_rise"] = trains["outt_rise"][trains["outt_rise"] > time]
    trains["outt_fall"] = trains["outt_fall"][trains["outt_fall"] > trains["outt_rise"][0]]


def mode_events(trains, segments):
    """Decoded mode changes as (time, ratio)."""
    events = [(0.0, segments[0][0])]
    for (ratio, _), first in zip(segments[1:], trains["firsts"][1:]):
        if first < MODE_LEAD_PERIODS:
            raise CaseError("mode change too close to the start")
        edge = trains["outt_rise"][first - MODE_LEAD_PERIODS]
        events.append((edge + MODE_CLOCK_TO_Q, ratio))
    return events


# ---------------------------------------------------------------------------
# Reference window
# ---------------------------------------------------------------------------

def reference(trains, modes, rise):
    """Counts over every window the test mode may open after TEST rises at rise.

    A window starts on any Q0 edge (either direction) from the 8th to the 16th
    rising edge after TEST and lasts 504 Q0 cycles. Returns the lowest and
    highest count, the expected TPASS and the mode tag of the check.
    """
    q0 = np.sort(np.concatenate([trains["q0_rise"], trains["q0_fall"]]))
    rises = trains["q0_rise"][trains["q0_rise"] > rise]
    if len(rises) < LAST_EDGE:
        raise CaseError("Q0 train ends before the window opens")
    starts = q0[(q0 >= rises[FIRST_EDGE - 1]) & (q0 <= rises[LAST_EDGE - 1])]
    ends = starts + WINDOW_CYCLES * Q0_PERIOD
    if ends[-1] > trains["q0_rise"][-1]:
        raise CaseError("Q0 train ends before the window closes")
    outt = trains["outt_rise"]
    counts = np.searchsorted(outt, ends, side="right") - np.searchsorted(outt, starts, side="right")
    counts = np.minimum(counts, COUNT_MAX)
    low, high = int(counts.min()), int(counts.max())

    held = [ratio for time, ratio in modes if starts[0] < time <= ends[-1]]
    before = [ratio for time, ratio in modes if time <= starts[0]]
    present = set(held + before[-1:])
    exact = {EXACT[ratio] for ratio in present}
    if len(present) == 1 and low == high == EXACT[before[-1]]:
        return low, high, 1, MODE_TAG[before[-1]]
    if exact & set(range(low, high + 1)):
        return low, high, DONT_CARE, NO_TAG
    return low, high, 0, NO_TAG


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

def episode_checks(trains, modes, rise, fall, steady, done_known, mixed=False):
    """Checks of one TEST episode as (time, done, pass, low, high, tag).

    An episode that TEST ends before the result is due is checked for a
    result that never came and for the reset that follows. A mixed episode
    holds a mode change inside every window the test mode may open, so it
    must fail whatever the count.
    """
    reset = (fall + 1e-9, 0, 0, 0, 0, NO_TAG)
    if fall - rise < HIGH_CYCLES * Q0_PERIOD - 1e-12:
        return [(fall - 1e-9, 0, DONT_CARE, 0, COUNT_MAX, NO_TAG), reset]
    low, high, passed, tag = reference(trains, modes, rise)
    tag = tag if steady else NO_TAG
    passed = 0 if mixed else passed
    done = 1 if done_known else DONT_CARE
    return [
        (rise + NOT_DONE_CYCLES * Q0_PERIOD, 0, DONT_CARE, 0, COUNT_MAX, NO_TAG),
        (rise + DONE_BY_CYCLES * Q0_PERIOD, done, passed, low, high, tag),
        (fall - 1e-9, done, passed, low, high, tag),
        reset,
    ]


def write_case(path, case):
    """One event a line: time in fs, kind, then five integer fields."""
    trains = case["trains"]
    events = [(0.0, Q0, 0), (0.0, OUTT, 0), (0.0, TEST, 0)]
    events += [(time, Q0, 1) for time in trains["q0_rise"]]
    events += [(time, Q0, 0) for time in trains["q0_fall"]]
    events += [(time, OUTT, 1) for time in trains["outt_rise"]]
    events += [(time, OUTT, 0) for time in trains["outt_fall"]]
    lines = [(time, kind, (value, 0, 0, 0, 0)) for time, kind, value in events]
    if case.get("crossing"):
        delays = case["crossing"]
        fields = tuple(int(round(delays[edge] * 1e15))
                       for edge in ("rise", "fall", "clock", "late_rise", "late_fall"))
        lines.append((0.0, DELAY, fields))
    lines += [(time, MODE, (*MODE_BITS[ratio], 0, 0, 0)) for time, ratio in case["modes"]]
    for rise, fall in case["episodes"]:
        lines += [(rise, TEST, (1, 0, 0, 0, 0)), (fall, TEST, (0, 0, 0, 0, 0))]
        checks = episode_checks(trains, case["modes"], rise, fall, case["steady"],
                                case["done_known"], case["mixed"])
        lines += [(time, CHECK, tuple(fields)) for time, *fields in checks]
    lines.sort(key=lambda line: (line[0], line[1]))

    with open(path, "w") as handle:
        for time, kind, fields in lines:
            handle.write(f"{int(round(time * 1e15))} {kind} {' '.join(map(str, fields))}\n")


def make_case(name, plan, episodes, seed, step=0, lag=LAGS[1], fault=None, steady=False,
              end=None, mixed=False, crossing=None):
    """A case from (ratio, until) segments, the last open, and TEST episodes.

    fault is (kind, time): drop or add one OUTT edge, add one in every period,
    stop OUTT or start it late, at time.
    """
    end = end or episodes[-1][1] + 40e-9
    segments = plan[:-1] + [(plan[-1][0], end)]
    trains = build_trains(segments, seed, step, lag)
    done_known = True
    if fault is not None:
        kind, time = fault
        if kind == "drop":
            drop_edge(trains, time)
        elif kind == "add":
            add_edge(trains, time)
        elif kind == "stop":
            stop_edges(trains, time)
            done_known = False
        elif kind == "start":
            start_edges(trains, time)
        elif kind == "double":
            double_edges(trains, time)
        else:
            raise CaseError(f"unknown fault {kind}")
    return {
        "name": name,
        "trains": trains,
        "modes": mode_events(trains, segments),
        "episodes": episodes,
        "steady": steady,
        "done_known": done_known,
        "mixed": mixed,
        "crossing": crossing,
    }


def sweep_span(ratio):
    """A whole Q0 period, or a whole output period where that is longer."""
    return max(Q0_PERIOD, ratio * T_IN)


def critical_shifts(ratio, rise, delays):
    """OUTT shifts at which an OUTT edge meets a strobe edge at the first stage.

    The early opening strobe rises on the Q0 fall after the 10th Q0 rise after
    TEST (two for the release, eight of lead) and falls STROBE_CYCLES Q0 cycles
    later, and the late one follows on the next Q0 rise with its own delays.
    The closing strobes meet OUTT at the same positions 504 Q0 cycles on. Each
    strobe edge has its own point.
    """
    ratios, _ = ratio_list([(ratio, rise + 80e-9)], SWEEP_START)
    train = awarot_model.edge_train(ratios, FIN, rise_delays=RISE_DELAYS,
                                    fall_delays=FALL_DELAYS, start=SWEEP_START)
    opening = train["q0_rise"][train["q0_rise"] > rise][RELEASE_EDGES + OPEN_CYCLES - 1]
    early = opening + awarot_model.HIGH * T_IN
    late = opening + Q0_PERIOD
    launches = [("rise", early), ("fall", early + STROBE_CYCLES * Q0_PERIOD),
                ("late_rise", late), ("late_fall", late + STROBE_CYCLES * Q0_PERIOD)]
    points = []
    for edge, launch in launches:
        shifts = launch + delays[edge] - delays["clock"] - train["out_rise"]
        points += list(shifts[(shifts >= 0) & (shifts < sweep_span(ratio))])
    return sorted(points)


def sweep_points(ratio, delays):
    """(TEST rise, OUTT shift) of the sweep.

    Coarse steps cover the span with TEST at one time. Fine steps surround
    each critical point, and TEST is moved on by one Q0 cycle at a time
    through a rotation cycle (7 Q0 cycles in /3.5, 9 in /4.5), so that every
    ring position meets the window's opening edge.
    """
    span = sweep_span(ratio)
    coarse = np.arange(round(span / SWEEP_STEP)) * SWEEP_STEP
    points = {(SWEEP_TEST, shift) for shift in np.round(coarse, 15)}
    offsets = np.arange(-FINE_SPAN, FINE_SPAN + FINE_STEP / 2, FINE_STEP)
    for position in range(round(2 * ratio) if ratio != 4.0 else 1):
        rise = SWEEP_TEST + position * Q0_PERIOD
        # fine steps wrap round one output period, which holds the same train
        for point in critical_shifts(ratio, rise, delays):
            points.update((rise, shift)
                          for shift in np.round(np.mod(point + offsets, ratio * T_IN), 15))
    return sorted(points)


def one_episode(rise):
    return [(rise, rise + HIGH_CYCLES * Q0_PERIOD)]


def cases():
    """Every case, as a dict for write_case."""
    names = {4.0: "div4", 3.5: "div3p5", 4.5: "div4p5"}
    seeds = itertools.count(1)

    # Modes back to back, TEST low between them
    plan, episodes = [], []
    time = 40.37e-9
    for ratio in (4.0, 3.5, 4.5):
        fall = time + HIGH_CYCLES * Q0_PERIOD
        episodes.append((time, fall))
        plan.append((ratio, fall + LOW_TIME / 2))
        time = fall + LOW_TIME + 0.29e-9
    yield make_case("modes_back_to_back", plan, episodes, next(seeds), steady=True)

    # Q0 to OUTT phase over a whole Q0 period, at each lag
    for ratio in (4.0, 3.5, 4.5):
        for step in range(8):
            for lag in LAGS:
                yield make_case(f"phase_{names[ratio]}_step{step}_lag{round(lag * 1e12)}",
                                [(ratio, None)], one_episode(20.11e-9 + step * 0.37e-9),
                                next(seeds), step, lag, steady=True)

    # TEST high before the clocks start
    for ratio in (4.0, 3.5, 4.5):
        yield make_case(f"test_before_clocks_{names[ratio]}", [(ratio, None)],
                        one_episode(0.4e-9), next(seeds), steady=True)

    # OUTT starting 12 ns after Q0, as from a dead ring that the watchdog
    # loads after two Q0 periods, with TEST already high
    for ratio in (4.0, 3.5, 4.5):
        yield make_case(f"outt_late_start_{names[ratio]}", [(ratio, None)], one_episode(0.4e-9),
                        next(seeds), fault=("start", 13e-9), steady=True)

    # Mode change inside the window, which must never pass
    for old, new in ((4.0, 4.5), (4.5, 3.5), (3.5, 4.0)):
        rise = 30.53e-9
        yield make_case(f"change_in_window_{names[old]}_to_{names[new]}",
                        [(old, rise + 1000e-9), (new, None)], one_episode(rise), next(seeds))

    # Mode change after the result, which must hold
    rise = 30.53e-9
    yield make_case("change_after_done_div4_to_div3p5",
                    [(4.0, rise + (DONE_BY_CYCLES + 2) * Q0_PERIOD), (3.5, None)],
                    one_episode(rise), next(seeds))

    # TEST rising near a decoded mode change. The decoded mode moves one OUTT
    # period after the pins are sampled, so TEST rising with the pins lies one
    # to two periods before it. The window opens after the new ratio has begun
    # in every case, so each must pass with the new mode's count.
    change = 100e-9
    end = change + (HIGH_CYCLES + 20) * Q0_PERIOD
    for old, new in ((4.5, 3.5), (4.0, 4.5), (3.5, 4.0)):
        seed = next(seeds)
        plan = [(old, change), (new, None)]
        decoded = make_case("", plan, one_episode(change), seed, end=end)["modes"][1][0]
        for offset in (-16e-9, -8e-9, -4e-9, 0.0, 4e-9):
            yield make_case(
                f"test_at_change_{names[old]}_to_{names[new]}_{round(offset * 1e9):+d}ns",
                plan, one_episode(decoded + offset), seed, end=end)

    # TEST pulled low inside a window, and low for less than a Q0 cycle
    # between two windows; each new window must count from reset
    rise = 22.9e-9
    yield make_case("test_restart_in_window", [(3.5, None)],
                    [(rise, rise + 1000e-9)] + one_episode(rise + 1012.3e-9), next(seeds))
    fall = rise + HIGH_CYCLES * Q0_PERIOD
    yield make_case("test_short_low", [(4.5, None)],
                    [(rise, fall)] + one_episode(fall + 2e-9), next(seeds))

    # Macro faults: one OUTT edge dropped or added inside the window, one
    # dropped before the window opens, which must not count, and OUTT stopped
    # inside the window, which must never pass
    rise = 25.71e-9
    for ratio in (4.0, 3.5, 4.5):
        for kind, time, label in (("drop", 1000e-9, "drop_edge"), ("add", 1000e-9, "add_edge"),
                                  ("drop", 10e-9, "drop_before_window"),
                                  ("stop", 1000e-9, "outt_stopped")):
            yield make_case(f"{label}_{names[ratio]}", [(ratio, None)], one_episode(rise),
                            next(seeds), fault=(kind, rise + time))

    # An extra pulse in every period, which takes /3.5 past the 10-bit count;
    # the count must hold at 1023 rather than wrap
    for ratio in (4.0, 3.5):
        yield make_case(f"every_period_doubled_{names[ratio]}", [(ratio, None)], one_episode(rise),
                        next(seeds), fault=("double", 0.0))

    # Decoded change swept through the window's opening in steps of about half
    # an OUTT period. A window that opens after the new ratio has begun must
    # pass, so the mode watch may reach only a few edges before the opening.
    change = 100e-9
    end = change + (HIGH_CYCLES + 20) * Q0_PERIOD
    for old, new in ((4.5, 3.5), (4.0, 4.5), (3.5, 4.0)):
        seed = next(seeds)
        plan = [(old, change), (new, None)]
        decoded = make_case("", plan, one_episode(change), seed, end=end)["modes"][1][0]
        for offset in range(-20, -46, -2):
            yield make_case(f"test_before_change_{names[old]}_to_{names[new]}_{offset:+d}ns",
                            plan, one_episode(decoded + offset * 1e-9), seed, end=end)

    # Eight periods of /4.5 and eight of /3.5 inside a /4 window, which take
    # 64 input cycles like sixteen of /4, so the count stays exactly 504 and
    # only the mode watch can fail the window. The segments end 2 ns and
    # 1.75 ns past a whole number of periods, so each holds exactly eight.
    rise = 25.71e-9
    start = 1e-9
    for after, first, second in ((100e-9, 4.5, 3.5), (1000e-9, 4.5, 3.5), (1000e-9, 3.5, 4.5),
                                 (1950e-9, 4.5, 3.5)):
        begin = start + 4 * T_IN * np.ceil((rise + after - start) / (4 * T_IN))
        middle = begin + 8 * first * T_IN
        back = middle + 8 * second * T_IN
        plan = [(4.0, begin - 2e-9), (first, middle - 2e-9), (second, back - 1.75e-9),
                (4.0, None)]
        yield make_case(f"excursion_in_window_{names[first]}_{names[second]}_"
                        f"{round(after * 1e9)}ns", plan, one_episode(rise), next(seeds),
                        mixed=True)

    # Q0 to OUTT phase over a whole Q0 period with the routed crossing delays.
    # Start and stop are both rising strobes, so they meet the same point.
    for corner, delays in CROSSING.items():
        for ratio in (4.0, 3.5, 4.5):
            for rise, shift in sweep_points(ratio, delays):
                position = round((rise - SWEEP_TEST) / Q0_PERIOD)
                yield make_case(f"crossing_{corner}_{names[ratio]}_test{position}_"
                                f"{shift * 1e12:07.2f}ps", [(ratio, None)], one_episode(rise),
                                next(seeds), lag=shift, steady=True, crossing=delays)


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder for the case files and cases.list")
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    listed = []
    for case in cases():
        path = folder / f"{case['name']}.txt"
        write_case(path, case)
        listed.append(f"{path.resolve()}\n")
    (folder / "cases.list").write_text("".join(listed))
    print(f"{len(listed)} cases written to {folder}")


if __name__ == "__main__":
    try:
        main()
    except (CaseError, awarot_model.ModelError) as error:
        sys.exit(f"logic_trains: {error}")
