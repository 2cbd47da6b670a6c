#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# phases_post.py      per-phase delays and the spurs they predict
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

import measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import awarot_model  # noqa: E402


def edge_delays(time, out, level, t_in, t_judge, edges, phase):
    """Delay of OUT's edges from the input crossing, taken modulo the input period.

    The differential source crosses zero upward at whole input periods from t = 0,
    and phase k lags phase 0 by k T_in / 2. A reset may start the ring on another
    clock edge, which moves every phase by whole input periods, so only the delay
    modulo T_in is defined.
    """
    found = measure.within(edges(time, out, level), t_judge, time[-1])
    if len(found) < 2:
        raise measure.MeasureError(f"phase {phase}: {len(found)} OUT edges after {t_judge * 1e9:.3g} ns")
    periods = np.diff(found)
    if np.any(np.abs(periods - 4 * t_in) > t_in / 4):
        raise measure.MeasureError(f"phase {phase}: OUT does not divide by 4")
    return np.mod(found - phase * t_in / 2, t_in)


def unwrapped_mean(values, t_in):
    """Mean of each phase's delays, all unwrapped about their circular mean."""
    turns = np.exp(2j * np.pi * np.concatenate(values) / t_in)
    centre = np.mod(np.angle(np.mean(turns)) / (2 * np.pi) * t_in, t_in)
    means = []
    for delays in values:
        near = np.mod(delays - centre + t_in / 2, t_in) - t_in / 2 + centre
        if np.ptp(near) > t_in / 8:
            raise measure.MeasureError(f"delays spread {np.ptp(near) * 1e12:.3g} ps, OUT is not steady")
        means.append(float(np.mean(near)))
    return np.array(means)


def figures(folder):
    plan = measure.Plan(folder / "phases_plan.txt")
    measure.check_environment(plan, ["fin", "vdd"])
    fin, vdd = plan.positive("fin"), plan.positive("vdd")
    t_in, level, t_judge = 1 / fin, vdd / 2, plan.positive("tjudge")

    rising, falling = [], []
    for k in range(measure.PHASES):
        table = measure.read_table(folder / f"phases_{k}.txt", ["out"])
        time, out = table["time"], table["out"]
        rising.append(edge_delays(time, out, level, t_in, t_judge, measure.rising_edges, k))
        falling.append(edge_delays(time, out, level, t_in, t_judge, measure.falling_edges, k))
    rises, falls = unwrapped_mean(rising, t_in), unwrapped_mean(falling, t_in)

    values = {}
    for k in range(measure.PHASES):
        values[f"rise{k}_ps"] = 1e12 * rises[k]
    for k in range(measure.PHASES):
        values[f"fall{k}_ps"] = 1e12 * falls[k]
    steps = np.diff(np.append(rises, rises[0]))
    fall_steps = np.diff(np.append(falls, falls[0]))
    values["step_rms_ps"] = 1e12 * float(np.sqrt(np.mean(steps ** 2)))
    values["fall_step_rms_ps"] = 1e12 * float(np.sqrt(np.mean(fall_steps ** 2)))
    values["phase_spread_ps"] = 1e12 * float(np.ptp(rises))
    values["fall_spread_ps"] = 1e12 * float(np.ptp(falls))

    worst = []
    for ratio, name in ((3.5, "div3p5"), (4.5, "div4p5")):
        spurs = measure.predicted_spurs_dbc(rises, falls, t_in, ratio)
        values[f"predicted_{name}_dbc"] = float(np.max(spurs))
        worst.append(float(np.max(spurs)))
    values["predicted_worst_dbc"] = max(worst)

    # Spur model on the extracted core's delays
    falls = awarot_model.align_falls(rises, falls, t_in)
    model = awarot_model.figures(rises, falls, fin)
    values["model_div3p5_dbc"] = model["div3p5_worst_dbc"]
    values["model_div4p5_dbc"] = model["div4p5_worst_dbc"]
    values["model_worst_dbc"] = model["worst_dbc"]
    awarot_model.write_delays(folder / "delays.txt", fin, rises, falls, "phases bench, inbuf and extracted core")
    return values


if __name__ == "__main__":
    measure.run_post(figures)
