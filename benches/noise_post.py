#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_post.py       noise floor from the stages' noise and the edge slews
# ---------------------------------------------------------------------------
"""Each stage's output noise at its threshold becomes timing noise over the
slew of a real edge at that node: sigma_t^2 = v_n^2 / slope^2. One output
edge a period samples it, so the white part folds into the band up to
f_out / 2 and the 10 MHz spot density sees the slope directly:

    L_white = (2 pi f_out)^2 * v_white^2 / slope^2 / f_out
    L_spot  = (2 pi f_out)^2 * S_v(10 MHz) / slope^2

The floor adds every stage's white and spot parts, one edge a period. The white part is the integrated noise
less each device's flicker part."""

import math
import re

import numpy as np

import measure

STAGES = 3
SPOT_HZ = 1e7
BIAS_LIMIT = 1e-3          # V, a stage off its threshold gives no figure


def log_values(path, names):
    """Values printed as `name = number` in the run log."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasureError(f"{path.name}: {line.strip()} is not a number")
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path.name}: no {', '.join(missing)}")
    return found


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one plot, by name."""
    if not path.exists():
        raise measure.MeasureError(f"no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path.name}: not an ASCII raw file")
    names = [re.sub(r"^v\((.*)\)$", r"\1", lines[start + i].split()[1]) for i in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        text = fields[-1]
        if "," in text:
            raise measure.MeasureError(f"{path.name}: complex values")
        try:
            numbers.append(float(text))
        except ValueError:
            raise measure.MeasureError(f"{path.name}: {line.strip()} is not a number")
    if len(numbers) != count * points:
        raise measure.MeasureError(f"{path.name}: {len(numbers)} values for {count} x {points}")
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, i] for i, name in enumerate(names)}


def stage_noise(folder, stage):
    """Spot density at 10 MHz (V^2/Hz) and white integrated noise (V^2)."""
    spot_plot = read_raw(folder / f"noise{stage}_spot.raw")
    total_plot = read_raw(folder / f"noise{stage}_total.raw")
    frequency = spot_plot.get("frequency")
    density = spot_plot.get("onoise_spectrum")
    if frequency is None or density is None:
        raise measure.MeasureError(f"stage {stage}: no output noise spectrum")
    at = int(np.argmin(np.abs(frequency - SPOT_HZ)))
    if abs(frequency[at] - SPOT_HZ) > 1:
        raise measure.MeasureError(f"stage {stage}: no point at 10 MHz")
    total = total_plot.get("onoise_total")
    if total is None:
        raise measure.MeasureError(f"stage {stage}: no integrated output noise")
    flicker = sum(float(v[0]) ** 2 for name, v in total_plot.items()
                  if name.startswith("onoise_total.") and name.endswith(".1overf"))
    white = float(total[0]) ** 2 - flicker
    if not white > 0:
        raise measure.MeasureError(f"stage {stage}: white noise {white:.3g} V^2")
    return float(density[at]) ** 2, white


def figures(folder):
    log = log_values(folder / "run.log",
                     ["bias_error", "fout"] + [f"slope{k}" for k in range(1, STAGES + 1)])
    if log["bias_error"] > BIAS_LIMIT:
        raise measure.MeasureError(f"stages {log['bias_error'] * 1e3:.3g} mV off their thresholds")
    f_out = log["fout"]
    floor = 0.0
    jitter = 0.0
    for stage in range(1, STAGES + 1):
        slope = log[f"slope{stage}"]
        if not slope > 0:
            raise measure.MeasureError(f"stage {stage}: slew {slope:.3g} V/s")
        spot, white = stage_noise(folder, stage)
        omega = 2 * math.pi * f_out
        floor += (omega ** 2 * white / slope ** 2 / f_out + omega ** 2 * spot / slope ** 2)
        jitter += white / slope ** 2
    return {"jitter_fs": math.sqrt(jitter) * 1e15, "floor_dbc_hz": 10 * math.log10(floor)}


if __name__ == "__main__":
    measure.run_post(figures)
