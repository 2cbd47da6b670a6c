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

def finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def positive(value, name):
    value = finite(value, name)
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
    t_in = 1 / positive(fin, "fin")
    start = finite(start, "start")
    jitter_rms = finite(jitter_rms, "jitter_rms")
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


# ---------------------------------------------------------------------------
# Spurs and phase steps
# ---------------------------------------------------------------------------

def rotation_phases(ratio):
    """Phase that each of the eight periods of one rotation cycle starts on."""
    if ratio not in ROTATING:
        raise ModelError(f"ratio {ratio:g} does not rotate")
    n = np.arange(PHASES)
    return (n if ratio > 4 else -n) % PHASES


def step_spurs_dbc(errors, t_out):
    """Spur at m f_out / 8 of one edge of each period, e_n its timing error.

    S_m = | (1/8) sum_n (2 pi e_n / T_out) exp(-j 2 pi m n / 8) |
    """
    errors = phase_delays(errors, "errors")
    t_out = positive(t_out, "t_out")
    m = np.arange(1, PHASES)[:, None]
    n = np.arange(PHASES)[None, :]
    lines = np.abs(np.sum(2 * np.pi * errors / t_out * np.exp(-2j * np.pi * m * n / PHASES), axis=1)) / PHASES
    return 20 * np.log10(np.maximum(lines, measure.SPUR_FLOOR))


def spurs_dbc(rise_delays, fall_delays, fin, ratio):
    """Spurs at m f_out / 8 of OUT's square wave over one rotation cycle, both edges."""
    rotation_phases(ratio)
    fin = positive(fin, "fin")
    train = edge_train([ratio] * PHASES, fin, rise_delays, fall_delays)
    return measure.square_spurs_dbc(train["out_rise"], train["out_fall"], ratio / fin, cycles=1)


def step_rms(rise_delays):
    """RMS deviation of the eight rising phase steps from half an input period."""
    delays = phase_delays(rise_delays, "rise_delays")
    return float(np.sqrt(np.mean(np.diff(np.append(delays, delays[0])) ** 2)))


def align_falls(rise_delays, fall_delays, t_in):
    """Falling delays moved by whole input periods to lie beside the rising ones.

    Held-phase benches give each delay modulo T_in only, and a fall taken one
    period off would shorten every modelled pulse by T_in. The high time is
    2 T_in within a quarter period in every mode, so the shift is unique.
    """
    rises = phase_delays(rise_delays, "rise_delays")
    falls = phase_delays(fall_delays, "fall_delays")
    t_in = positive(t_in, "t_in")
    return falls - t_in * np.round(np.mean(falls - rises) / t_in)


# ---------------------------------------------------------------------------
# Noise floor and edge jitter
# ---------------------------------------------------------------------------

def jitter_from_floor(floor_dbc_hz, f_out):
    """Edge jitter of a white floor sampled once per period: L = (2 pi f_out)^2 sigma^2 / f_out."""
    f_out = positive(f_out, "f_out")
    level = 10 ** (finite(floor_dbc_hz, "floor_dbc_hz") / 10)
    return math.sqrt(level * f_out) / (2 * math.pi * f_out)


def floor_from_jitter(jitter_rms, f_out):
    f_out = positive(f_out, "f_out")
    jitter_rms = positive(jitter_rms, "jitter_rms")
    return 10 * math.log10((2 * math.pi * f_out * jitter_rms) ** 2 / f_out)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(rise_delays, fall_delays, fin, floor_dbc_hz=None):
    """Spurs, worst spur, RMS phase step and noise floor in /3.5 and /4.5."""
    fin = positive(fin, "fin")
    rises = phase_delays(rise_delays, "rise_delays")
    falls = phase_delays(fall_delays, "fall_delays")
    values = {}
    worst = []
    for ratio, name in ((3.5, "div3p5"), (4.5, "div4p5")):
        spurs = spurs_dbc(rises, falls, fin, ratio)
        for m in range(1, PHASES):
            values[f"{name}_spur_m{m}_dbc"] = float(spurs[m - 1])
        values[f"{name}_worst_dbc"] = float(np.max(spurs))
        worst.append(float(np.max(spurs)))
    values["worst_dbc"] = max(worst)
    values["step_rms_ps"] = 1e12 * step_rms(rises)

    if floor_dbc_hz is not None:
        jitter = jitter_from_floor(floor_dbc_hz, fin / NOISE_RATIO)
        values["jitter_rms_fs"] = 1e15 * jitter
        for ratio, name in ((3.5, "div3p5"), (4.5, "div4p5")):
            values[f"{name}_floor_dbc_hz"] = floor_from_jitter(jitter, fin / ratio)
    return values


# ---------------------------------------------------------------------------
# Run folders
# ---------------------------------------------------------------------------

def write_delays(path, fin, rise_delays, fall_delays, source):
    """delays.txt of a run folder, read back by read_delays."""
    rises = phase_delays(rise_delays, "rise_delays")
    falls = phase_delays(fall_delays, "fall_delays")
    lines = [
        f"source   {source}",
        f"fin      {positive(fin, 'fin'):.9g}",
        "rise_ps  " + " ".join(f"{1e12 * value:.6f}" for value in rises),
        "fall_ps  " + " ".join(f"{1e12 * value:.6f}" for value in falls),
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def read_delays(path):
    """fin and the rising and falling delays in seconds from a delays.txt."""
    plan = measure.Plan(path)
    fin = plan.positive("fin")
    rises = phase_delays(1e-12 * np.array(plan.numbers("rise_ps")), f"{path}: rise_ps")
    falls = phase_delays(1e-12 * np.array(plan.numbers("fall_ps")), f"{path}: fall_ps")
    return fin, rises, falls


def read_figure(path, name):
    """One `name = number` line of a run log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    found = [line.split("=", 1)[1] for line in lines if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} lines give {name}")
    return finite(found[0].strip(), f"{path}: {name}")
