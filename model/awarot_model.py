# ---------------------------------------------------------------------------
# awarot_model.py     spur model of the phase rotator from edge delays
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

PHASES = measure.PHASES
RATIOS = (3.5, 4.0, 4.5)
ROTATING = (3.5, 4.5)
HIGH = 2.0                  # OUT high time, input periods
NOISE_RATIO = 4.5           # the noise bench gives its floor at fin / 4.5


class ModelError(measure.MeasureError):
    """An input that the model cannot turn into an honest figure."""


# ---------------------------------------------------------------------------
# Input checks
# ---------------------------------------------------------------------------

def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ModelError(f"{name} must be positive")
    return value


def phase_delays(values, name="delays"):
    """Eight per-phase delays in seconds, zero where none are given."""
    if values is None:
        return np.zeros(PHASES)
    try:
        delays = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} are not numbers") from None
    if delays.shape != (PHASES,):
        raise ModelError(f"{name} need {PHASES} values, got shape {delays.shape}")
    if not np.all(np.isfinite(delays)):
        raise ModelError(f"{name} hold a value that is not finite")
    return delays


def _ratios(ratios):
    try:
        values = np.atleast_1d(np.asarray(ratios, dtype=float))
    except (TypeError, ValueError):
        raise ModelError("ratios are not numbers") from None
    if values.ndim != 1 or len(values) == 0:
        raise ModelError("ratios must be a non-empty list, one entry per output period")
    allowed = np.isclose(values[:, None], np.array(RATIOS)[None, :], rtol=0, atol=1e-9).any(axis=1)
    if not np.all(allowed):
        raise ModelError(f"ratio {values[~allowed][0]:g} is not one of {RATIOS}")
    return values


# ---------------------------------------------------------------------------
# Edge trains
# ---------------------------------------------------------------------------

def edge_train(ratios, fin, rise_delays=None, fall_delays=None, jitter_rms=0.0, seed=1, start=0.0):
    """OUT and Q0 edges, in seconds, for one output period per entry of ratios.

    Output period n starts on phase k(n), the phase whose ideal rising edge
    lies there, and OUT follows that phase up for HIGH input periods. Each
    edge carries its phase's delay plus Gaussian jitter.
    """
    ratios = _ratios(ratios)
    t_in = 1 / _positive(fin, "fin")
    start = _finite(start, "start")
    jitter_rms = _finite(jitter_rms, "jitter_rms")
    if jitter_rms < 0:
        raise ModelError("jitter_rms must not be negative")
    rise_delays = phase_delays(rise_delays, "rise_delays")
    fall_delays = phase_delays(fall_delays, "fall_delays")

    # Phase of each period, counted in half input periods
    halves = np.concatenate([[0], np.cumsum(np.rint(2 * ratios).astype(np.int64))])
    ideal = start + halves[:-1] * t_in / 2
    phase = halves[:-1] % PHASES
    end = start + halves[-1] * t_in / 2

    jitter = np.random.default_rng(seed).normal(0.0, jitter_rms, size=(2, len(ratios)))
    out_rise = ideal + rise_delays[phase] + jitter[0]
    out_fall = ideal + HIGH * t_in + fall_delays[phase] + jitter[1]

    # Q0 is the ideal divide-by-4, in phase with P0
    q0_rise = start + 4 * t_in * np.arange(int(halves[-1] // 8) + 1)
    q0_fall = q0_rise + HIGH * t_in
    return {
        "out_rise": out_rise,
        "out_fall": out_fall,
        "q0_rise": q0_rise[q0_rise <= end],
        "q0_fall": q0_fall[q0_fall <= end],
    }
