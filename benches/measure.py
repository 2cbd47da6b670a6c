# ---------------------------------------------------------------------------
# measure.py          edge times and divider figures from waveforms
# ---------------------------------------------------------------------------

import itertools
import math
import os
import sys
from pathlib import Path

import numpy as np

PHASES = 8
SELECT_EARLY = 2.5          # select window opens, input periods after P_k
SELECT_LATE = 3.5           # select window closes
RETIMER_OFFSET = 5          # r_j is sampled by q_(j+5)
CLOCK_GAP = 4.5             # longest wait for a tap edge, input periods
SPUR_FLOOR = 1e-15          # -300 dBc


class MeasureError(Exception):
    """An input that cannot give an honest figure."""


# ---------------------------------------------------------------------------
# Input files
# ---------------------------------------------------------------------------

def read_table(path, names):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames), time first."""
    path = Path(path)
    try:
        with path.open() as stream:
            header = stream.readline().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the header does not start with time")

    for name in names:
        if header.count(name) == 0:
            raise MeasureError(f"{path}: no column {name}")
        if header.count(name) > 1:
            raise MeasureError(f"{path}: column {name} appears twice")

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2, comments=None)
    except ValueError:
        raise MeasureError(_first_bad_line(path, len(header))) from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    if data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path}: a value that is not finite in sample {row + 1}")

    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        row = int(np.flatnonzero(np.diff(time) < 0)[0])
        raise MeasureError(f"{path}: time runs backwards after sample {row + 1}")
    return {name: data[:, header.index(name)] for name in ["time", *names]}


def _first_bad_line(path, width):
    with path.open() as stream:
        for number, line in enumerate(stream, start=1):
            if number == 1 or not line.strip():
                continue
            fields = line.split()
            if len(fields) != width:
                return f"{path}:{number}: {len(fields)} fields under {width} names"
            try:
                [float(field) for field in fields]
            except ValueError:
                return f"{path}:{number}: not a number: {line.strip()[:60]}"
    return f"{path}: does not parse"


class Plan:
    """The `key value...` lines that a deck writes beside its waveforms."""

    def __init__(self, path):
        self.path = Path(path)
        self.entries = {}
        try:
            lines = self.path.read_text().splitlines()
        except OSError as error:
            raise MeasureError(f"cannot read {self.path}: {error.strerror}") from None
        for number, line in enumerate(lines, start=1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] in self.entries:
                raise MeasureError(f"{self.path}:{number}: {fields[0]} given twice")
            self.entries[fields[0]] = fields[1:]

    def words(self, key):
        if key not in self.entries:
            raise MeasureError(f"{self.path}: no {key}")
        return self.entries[key]

    def word(self, key):
        values = self.words(key)
        if len(values) != 1:
            raise MeasureError(f"{self.path}: {key} needs one value, has {len(values)}")
        return values[0]

    def numbers(self, key):
        try:
            return [float(value) for value in self.words(key)]
        except ValueError:
            raise MeasureError(f"{self.path}: {key} is not a list of numbers") from None

    def number(self, key):
        try:
            value = float(self.word(key))
        except ValueError:
            raise MeasureError(f"{self.path}: {key} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{self.path}: {key} is not finite")
        return value

    def positive(self, key):
        value = self.number(key)
        if value <= 0:
            raise MeasureError(f"{self.path}: {key} must be positive")
        return value

    def count(self, key):
        value = self.word(key)
        if not value.isdigit():
            raise MeasureError(f"{self.path}: {key} must be a whole number")
        return int(value)


def check_environment(plan, keys):
    """The plan must describe the run that signoff asked for."""
    for key in keys:
        told = os.environ.get(f"SIGNOFF_{key.upper()}")
        if told is None:
            continue
        try:
            value = float(told)
        except ValueError:
            raise MeasureError(f"SIGNOFF_{key.upper()} is not a number: {told}") from None
        if not math.isclose(value, plan.number(key), rel_tol=1e-6):
            raise MeasureError(f"{plan.path}: {key} {plan.number(key)} but the run is at {told}")


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def _crossing_times(time, value, level, index):
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, value, level):
    above = value >= level
    return _crossing_times(time, value, level, np.flatnonzero(~above[:-1] & above[1:]))


def falling_edges(time, value, level):
    above = value >= level
    return _crossing_times(time, value, level, np.flatnonzero(above[:-1] & ~above[1:]))


def crossings(time, value, level):
    return np.sort(np.concatenate([rising_edges(time, value, level), falling_edges(time, value, level)]))


def within(times, start, stop):
    return times[(times >= start) & (times <= stop)]


# ---------------------------------------------------------------------------
# Edge count and periods
# ---------------------------------------------------------------------------

def expected_edges(measured, settle, t_stop, t_in, modes, changes, delays):
    """Ideal OUT edges from the anchor, measured edge number settle, up to t_stop.

    Change c takes effect at period s + delays[c], s being the first edge after
    its time: a measured edge before the anchor, an expected one after it.
    """
    anchor = measured[settle]
    limit = int((t_stop - anchor) / (min(modes) * t_in)) + 2
    if limit > 1_000_000:
        raise MeasureError(f"{limit} expected edges: check fin in the plan")

    starts = [int(np.searchsorted(measured, change, side="right")) if change < anchor else None
              for change in changes]
    edges = [anchor]
    for index in range(settle, settle + limit):
        for c, change in enumerate(changes):
            if starts[c] is None and edges[-1] > change:
                starts[c] = index
        active = sum(start is not None and index >= start + delay for start, delay in zip(starts, delays))
        following = edges[-1] + modes[active] * t_in
        if following > t_stop:
            break
        edges.append(following)
    return np.array(edges)


def edge_error(measured, expected, t_in):
    counted = within(measured, expected[0] - t_in / 4, expected[-1] + t_in / 4)
    return len(counted) - len(expected)


def nearest_expected(measured, expected, t_in):
    """Index of the expected edge within T_in/4 of each measured edge, or -1."""
    right = np.clip(np.searchsorted(expected, measured), 1, len(expected) - 1)
    left = right - 1
    closer = np.where(measured - expected[left] <= expected[right] - measured, left, right)
    return np.where(np.abs(measured - expected[closer]) < t_in / 4, closer, -1)


def period_errors(measured, expected, t_in):
    """Wrong or extra measured periods from the anchor on, plus expected periods never seen."""
    judged = within(measured, expected[0], expected[-1] + t_in / 4)
    owner = nearest_expected(judged, expected, t_in)
    wrong = 0
    for j in range(len(judged) - 1):
        i = owner[j]
        if i < 0 or i == len(expected) - 1:
            wrong += 1
        elif abs((judged[j + 1] - judged[j]) - (expected[i + 1] - expected[i])) > t_in / 4:
            wrong += 1
    seen = set(owner[:-1][owner[:-1] >= 0].tolist())
    missing = sum(i not in seen for i in range(len(expected) - 1))
    return wrong + missing


def min_pulse_ratio(time, out, level, start, stop, t_in):
    edges = within(crossings(time, out, level), start, stop)
    if len(edges) < 2:
        raise MeasureError("OUT has no whole high or low time in the judged span")
    return float(np.min(np.diff(edges)) / (t_in / 2))


def select_margin(time, phases, selects, level, start, stop, t_in):
    """Least distance of a select change to its window after its own phase's rising edge."""
    margins = []
    for k in range(PHASES):
        phase_edges = rising_edges(time, phases[k], level)
        for change in within(crossings(time, selects[k], level), start, stop):
            last = np.searchsorted(phase_edges, change, side="right") - 1
            if last < 0:
                raise MeasureError(f"s{k} changes before p{k} has risen")
            opened = phase_edges[last] + SELECT_EARLY * t_in
            closed = phase_edges[last] + SELECT_LATE * t_in
            margins.append(min(change - opened, closed - change))
    if not margins:
        raise MeasureError("no select changes in the judged span")
    return min(margins)


def ring_margin(time, outt, ring, taps, level, start, stop, t_in):
    """Least time from a ring bit's change to the retimer clock that must take it.

    The deadline is the first q_(j+5) rising edge after the OUTT edge that shifted
    the ring, not simply the next one, so that a bit settling too late reads negative
    instead of gaining a whole divider cycle.
    """
    shifts = rising_edges(time, outt, level)
    margins = []
    for j in range(PHASES):
        clocks = rising_edges(time, taps[(j + RETIMER_OFFSET) % PHASES], level)
        for change in within(crossings(time, ring[j], level), start, stop):
            last = np.searchsorted(shifts, change, side="right") - 1
            if last < 0:
                raise MeasureError(f"r{j} changes before any OUTT edge")
            following = np.searchsorted(clocks, shifts[last], side="right")

            # Every phase rises once in 4 T_in, so a clock missing for longer has stopped.
            if following == len(clocks):
                if shifts[last] + CLOCK_GAP * t_in <= time[-1]:
                    raise MeasureError(f"q{(j + RETIMER_OFFSET) % PHASES} stops")
                continue
            margins.append(clocks[following] - change)
    if not margins:
        raise MeasureError("no ring changes in the judged span")
    return min(margins)


def outt_lag(out_edges, outt_edges, t_in):
    """Median delay of each OUTT rising edge after the OUT rising edge nearest to it."""
    if len(outt_edges) == 0:
        raise MeasureError("OUTT has no rising edge")
    right = np.clip(np.searchsorted(outt_edges, out_edges), 1, len(outt_edges) - 1) if len(outt_edges) > 1 else np.zeros(len(out_edges), dtype=int)
    left = np.maximum(right - 1, 0)
    nearest = np.where(np.abs(outt_edges[left] - out_edges) <= np.abs(outt_edges[right] - out_edges),
                       outt_edges[left], outt_edges[right])
    lags = nearest - out_edges
    lags = lags[np.abs(lags) < t_in / 2]
    if len(lags) == 0:
        raise MeasureError("no OUTT edge lies within half an input period of an OUT edge")
    return float(np.median(lags))


def count_figures(table, fin, vdd, modes, changes, near, latency, settle):
    # Plan consistency
    if len(modes) != len(changes) + 1 or len(near) != len(changes):
        raise MeasureError(f"{len(modes)} modes, {len(changes)} changes and {len(near)} near flags do not match")
    if any(mode <= 0 for mode in modes) or list(changes) != sorted(changes):
        raise MeasureError("modes must be positive and changes in time order")
    if any(flag not in (0, 1) for flag in near):
        raise MeasureError("near flags must be 0 or 1")

    # Anchor at edge number settle
    t_in, level = 1 / fin, vdd / 2
    time = table["time"]
    edges = rising_edges(time, table["out"], level)
    if len(edges) <= settle:
        raise MeasureError(f"OUT has {len(edges)} rising edges, fewer than settle + 1")
    anchor = edges[settle]
    t_stop = time[-1] - t_in

    # The mode pins are sampled on OUTT, so each change is moved by OUTT's lag
    # behind OUT before it is placed among OUT's edges.
    lag = outt_lag(edges, rising_edges(time, table["outt"], level), t_in)
    changes = [change - lag for change in changes]

    # Expected train, near-edge changes taken at s or s + 1
    choices = [(0, 1) if flag else (0,) for flag in near]
    best = None
    for offsets in itertools.product(*choices):
        delays = [latency + offset for offset in offsets]
        expected = expected_edges(edges, settle, t_stop, t_in, modes, changes, delays)
        if len(expected) < 2:
            raise MeasureError("less than one expected period after the anchor")
        score = (period_errors(edges, expected, t_in), abs(edge_error(edges, expected, t_in)))
        if best is None or score < best[0]:
            best = (score, expected)
    expected = best[1]
    stop = expected[-1] + t_in / 4

    # Figures
    phases = [table[f"p{k}"] for k in range(PHASES)]
    selects = [table[f"s{k}"] for k in range(PHASES)]
    ring = [table[f"r{k}"] for k in range(PHASES)]
    taps = [table[f"q{k}"] for k in range(PHASES)]
    return {
        "edge_error": edge_error(edges, expected, t_in),
        "period_errors": period_errors(edges, expected, t_in),
        "min_pulse_ratio": min_pulse_ratio(time, table["out"], level, anchor, stop, t_in),
        "select_margin_ps": 1e12 * select_margin(time, phases, selects, level, anchor, stop, t_in),
        "ring_margin_ps": 1e12 * ring_margin(time, table["outt"], ring, taps, level, anchor, stop, t_in),
    }


# ---------------------------------------------------------------------------
# Start-up
# ---------------------------------------------------------------------------

def ring_state(ring, level, sample=0):
    return "".join("1" if bit[sample] > level else "0" for bit in ring)


def bad_periods(time, out, ring, vdd, fin, ratio, t_judge, t_end):
    """Expected periods in [t_judge, t_end] minus the correct ones found there."""
    t_in, level = 1 / fin, vdd / 2
    period = ratio * t_in
    expected = math.floor((t_end - t_judge) / period + 1e-9) - 1
    if expected < 1:
        raise MeasureError("the judged window holds no whole period")

    edges = within(rising_edges(time, out, level), t_judge, t_end)
    correct = 0
    for start, stop in zip(edges[:-1], edges[1:]):
        if abs(stop - start - period) > t_in / 4:
            continue
        middle = (start + stop) / 2
        high = sum(np.interp(middle, time, bit) > level for bit in ring)
        correct += int(high == 1)
    return max(expected - correct, 0)


# ---------------------------------------------------------------------------
# Divider escape
# ---------------------------------------------------------------------------

CK_LATCHES = (0, 2)         # track while CK is high
CKB_LATCHES = (1, 3)        # track while CKB is high
CLOCK_SLACK = 1.5           # longest gap between clock edges, input periods


def hold_ends(time, clock, level, t_in):
    """Rising edges of a running clock, the ends of its latches' hold phases."""
    edges = rising_edges(time, clock, level)
    if len(edges) == 0:
        raise MeasureError("a clock never rises")
    gaps = np.diff(np.concatenate([[time[0]], edges, [time[-1]]]))
    if np.max(gaps) > CLOCK_SLACK * t_in:
        raise MeasureError(f"a clock stands still for {np.max(gaps) * 1e9:.4g} ns")
    return edges


def pairs_apart(time, pairs, latches, edges, level):
    """Whether every latch of the set has its outputs apart by more than level at each edge."""
    apart = np.ones(len(edges), dtype=bool)
    for k in latches:
        true, inverse = pairs[k]
        gap = np.abs(np.interp(edges, time, true) - np.interp(edges, time, inverse))
        apart &= gap > level
    return apart


def escape_time(time, ck, ckb, pairs, vdd, fin):
    """First hold end from which every later hold end finds each latch's outputs apart.

    pairs[k] holds the waveforms of Dk and DkB. A divider that still fails at its
    last hold end has not escaped and returns None.
    """
    level, t_in = vdd / 2, 1 / fin
    if len(pairs) != 4:
        raise MeasureError(f"{len(pairs)} latch pairs, the divider has 4")
    ck_ends = hold_ends(time, ck, level, t_in)
    ckb_ends = hold_ends(time, ckb, level, t_in)

    ck_apart = pairs_apart(time, pairs, CK_LATCHES, ck_ends, level)
    ckb_apart = pairs_apart(time, pairs, CKB_LATCHES, ckb_ends, level)

    # Both sets must pass their own last hold end, or a latch that stays stuck
    # reads escaped at the other set's final edge.
    if not (ck_apart[-1] and ckb_apart[-1]):
        return None

    ends = np.concatenate([ck_ends, ckb_ends])
    apart = np.concatenate([ck_apart, ckb_apart])
    order = np.argsort(ends, kind="stable")
    ends, apart = ends[order], apart[order]
    failed = np.flatnonzero(~apart)
    first = failed[-1] + 1 if len(failed) else 0
    return float(ends[first])


# ---------------------------------------------------------------------------
# Spurs and phase steps
# ---------------------------------------------------------------------------

def rotation_edges(edges, settle, cycles):
    """The 8 * cycles + 1 edges after settle that span whole rotation cycles."""
    wanted = PHASES * cycles + 1
    judged = edges[settle:settle + wanted]
    if cycles < 1 or len(judged) < wanted:
        raise MeasureError(f"{len(judged)} OUT edges after settle, {wanted} needed")
    return judged


def rotation_pulses(rises, falls, settle, cycles):
    """Rising edges after settle over whole rotation cycles, each with the falling edge that ends its pulse."""
    judged = rotation_edges(rises, settle, cycles)
    ends = np.searchsorted(falls, judged[:-1], side="right")
    if np.any(ends >= len(falls)):
        raise MeasureError("OUT does not fall after its last judged rising edge")
    ended = falls[ends]
    if np.any(ended >= judged[1:]):
        n = int(np.flatnonzero(ended >= judged[1:])[0])
        raise MeasureError(f"OUT does not fall between judged rising edges {n} and {n + 1}")
    return judged, ended


def square_lines(rises, falls, t_cycle, lines):
    """Fourier coefficients of the unit square wave high from each rise to its fall, over t_cycle."""
    start = rises[0]
    omega = 2 * np.pi * np.asarray(lines, dtype=float)[:, None] / t_cycle
    turns = np.exp(-1j * omega * (rises - start)) - np.exp(-1j * omega * (falls - start))
    return np.sum(turns, axis=1) / (1j * omega[:, 0] * t_cycle)


def square_spurs_dbc(rises, falls, t_out, cycles):
    """Spurs at m f_out / 8, m = 1..7, of the square wave rebuilt from OUT's edges.

    The pulses span cycles whole rotation cycles, so the fundamental is line
    8 cycles and the spur at m f_out / 8 is the larger of its two sidebands.
    """
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if len(rises) != PHASES * cycles or len(falls) != len(rises):
        raise MeasureError(f"{len(rises)} rises and {len(falls)} falls for {cycles} rotation cycles")
    fundamental = PHASES * cycles
    offsets = np.arange(1, PHASES) * cycles
    lines = np.concatenate([[fundamental], fundamental - offsets, fundamental + offsets])
    magnitude = np.abs(square_lines(rises, falls, PHASES * cycles * t_out, lines))
    if magnitude[0] <= 0:
        raise MeasureError("the rebuilt square wave has no fundamental")
    sidebands = np.maximum(magnitude[1:PHASES], magnitude[PHASES:]) / magnitude[0]

    # An ideal train has no spur at all, so the floor keeps the figure a number.
    return 20 * np.log10(np.maximum(sidebands, SPUR_FLOOR))


def rotation_train(rise_delays, fall_delays, t_in, ratio, high=2.0):
    """One rotation cycle of OUT edges built from each phase's rising and falling delay.

    Phase k rises k T_in / 2 after phase 0 and stays high for high T_in. /4.5
    takes one phase later every period and /3.5 one earlier.
    """
    rise_delays, fall_delays = np.asarray(rise_delays, dtype=float), np.asarray(fall_delays, dtype=float)
    if rise_delays.shape != (PHASES,) or fall_delays.shape != (PHASES,):
        raise MeasureError("eight rising and eight falling delays are needed")
    if ratio not in (3.5, 4.5):
        raise MeasureError(f"ratio {ratio:g} does not rotate")
    n = np.arange(PHASES)
    phase = (n if ratio > 4 else -n) % PHASES
    ideal = n * ratio * t_in
    return ideal + rise_delays[phase], ideal + high * t_in + fall_delays[phase]


def predicted_spurs_dbc(rise_delays, fall_delays, t_in, ratio):
    rises, falls = rotation_train(rise_delays, fall_delays, t_in, ratio)
    return square_spurs_dbc(rises, falls, ratio * t_in, cycles=1)


def step_deviations(edges, t_out):
    """Mean length of each of the eight periods minus T_out."""
    periods = np.diff(edges)
    periods = periods[:len(periods) // PHASES * PHASES]
    return periods.reshape(-1, PHASES).mean(axis=0) - t_out


def spur_figures(rises, falls, fin, ratio, settle, cycles):
    t_in, t_out = 1 / fin, ratio / fin
    judged, ended = rotation_pulses(rises, falls, settle, cycles)
    span = judged[-1] - judged[0]
    if abs(span - PHASES * cycles * t_out) > t_in / 4:
        raise MeasureError(f"{PHASES * cycles} OUT periods last {span * 1e9:.4g} ns, not a divide by {ratio:g}")
    spurs = square_spurs_dbc(judged[:-1], ended, t_out, cycles)
    steps = step_deviations(judged, t_out)

    figures = {f"spur_m{m}_dbc": float(spurs[m - 1]) for m in range(1, PHASES)}
    figures["worst_dbc"] = float(np.max(spurs))
    figures["step_rms_ps"] = 1e12 * float(np.sqrt(np.mean(steps ** 2)))
    return figures


# ---------------------------------------------------------------------------
# Supply current
# ---------------------------------------------------------------------------

def mean_value(time, value, start, stop):
    """Trapezoidal mean over [start, stop] on the solver's own time points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.trapezoid(values, points) / (stop - start))


def supply_current(time, current, edges, fin, ratio, settle, cycles):
    """Current drawn from the supply over whole rotation cycles, positive when delivered."""
    t_in = 1 / fin
    judged = rotation_edges(edges, settle, cycles)
    span = judged[-1] - judged[0]
    if abs(span - PHASES * cycles * ratio * t_in) > t_in / 4:
        raise MeasureError(f"{PHASES * cycles} OUT periods last {span * 1e9:.4g} ns, not a divide by {ratio:g}")
    return -mean_value(time, current, judged[0], judged[-1])


# ---------------------------------------------------------------------------
# Post script entry
# ---------------------------------------------------------------------------

def run_post(figures):
    """Print `name = number` for each figure, or fail with the reason on stderr."""
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("SIGNOFF_DIR is not set")
        values = figures(Path(folder))
    except MeasureError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")

    for name, value in values.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
