#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spectrum.py         long-record spectrum of the model's edge train
# ---------------------------------------------------------------------------
"""Usage: spectrum.py DELAYS_FOLDER NOISE_FOLDER OUT.png OUT.txt

DELAYS_FOLDER is a phases or model run folder holding delays.txt, and
NOISE_FOLDER a noise run folder whose run.log gives floor_dbc_hz."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import awarot_model as model

PERIODS = 2 ** 15           # output periods per record
SAMPLES = 32                # samples per output period
SEED = 1


# ---------------------------------------------------------------------------
# Spectrum
# ---------------------------------------------------------------------------

def sampled_square(rises, falls, step, points):
    """Share of each sample interval that OUT is high, so edges keep their sub-sample place."""
    grid = np.arange(points + 1) * step
    widths = falls - rises
    before = np.concatenate([[0.0], np.cumsum(widths)])
    last = np.searchsorted(rises, grid, side="right") - 1
    started = last >= 0
    high_time = np.zeros(points + 1)
    high_time[started] = before[last[started]] + np.clip(grid[started] - rises[last[started]], 0, widths[last[started]])
    return np.diff(high_time) / step


def record(fin, ratio, rises, falls, jitter):
    t_out = ratio / fin
    step = t_out / SAMPLES
    train = model.edge_train([ratio] * (PERIODS + 1), fin, rises, falls, jitter_rms=jitter, seed=SEED,
                             start=t_out / 2)
    points = PERIODS * SAMPLES
    keep = train["out_fall"] < points * step
    high = sampled_square(train["out_rise"][keep], train["out_fall"][keep], step, points)

    window = np.hanning(points)
    power = np.abs(np.fft.rfft((high - high.mean()) * window)) ** 2
    frequency = np.fft.rfftfreq(points, step)
    carrier = int(round(PERIODS))
    dbc = 10 * np.log10(np.maximum(power / power[carrier - 2:carrier + 3].sum(), 1e-30))
    return frequency, dbc, points * step


def spur_levels(frequency, dbc, f_out):
    """Peak within three bins of each offset m f_out / 8, the larger sideband."""
    bin_width = frequency[1]
    levels = []
    for m in range(1, 8):
        sides = []
        for sign in (-1, 1):
            centre = int(round((f_out + sign * m * f_out / 8) / bin_width))
            sides.append(10 * np.log10(np.sum(10 ** (dbc[centre - 2:centre + 3] / 10))))
        levels.append(max(sides))
    return np.array(levels)


def floor_level(frequency, dbc, f_out, span):
    """Mean of the bins between 5 and 20 MHz above the carrier, per hertz.

    The carrier is the sum of its window's bins, so the window's noise
    bandwidth is already taken out and each bin stands for 1 / span.
    """
    band = (frequency > f_out + 5e6) & (frequency < f_out + 20e6)
    return float(10 * np.log10(np.mean(10 ** (dbc[band] / 10)) * span))


# ---------------------------------------------------------------------------
# Plot and summary
# ---------------------------------------------------------------------------

def main(delays_folder, noise_folder, image, summary):
    fin, rises, falls = model.read_delays(Path(delays_folder) / "delays.txt")
    floor = model.read_figure(Path(noise_folder) / "run.log", "floor_dbc_hz")
    jitter = model.jitter_from_floor(floor, fin / model.NOISE_RATIO)

    lines = [
        f"delays       {Path(delays_folder) / 'delays.txt'}",
        f"noise floor  {floor:.1f} dBc/Hz at fin/4.5 ({noise_folder}), {jitter * 1e15:.0f} fs RMS on every edge",
        f"record       {PERIODS} output periods, {SAMPLES} samples each, Hann window, seed {SEED}",
        "",
        "ratio  m   one cycle (dBc)  long record (dBc)",
    ]
    figure, panels = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for axes, ratio in zip(panels, (3.5, 4.5)):
        f_out = fin / ratio
        frequency, dbc, span = record(fin, ratio, rises, falls, jitter)
        cycle = model.spurs_dbc(rises, falls, fin, ratio)
        long_record = spur_levels(frequency, dbc, f_out)
        for m in range(1, 8):
            lines.append(f"{ratio:<5g}  {m}   {cycle[m - 1]:15.1f}  {long_record[m - 1]:17.1f}")
        seen = floor_level(frequency, dbc, f_out, span)
        lines.append(f"{ratio:<5g}  floor 5 to 20 MHz off the carrier: {seen:.1f} dBc/Hz in the record, "
                     f"{model.floor_from_jitter(jitter, f_out):.1f} dBc/Hz from the jitter")
        lines.append("")

        shown = (frequency > 0.05 * f_out) & (frequency < 1.95 * f_out)
        axes.plot(frequency[shown] / f_out, dbc[shown], linewidth=0.5)
        axes.set_ylabel("dBc per bin")
        axes.set_ylim(-140, 5)
        axes.set_title(f"/{ratio:g}, f_out {f_out / 1e6:.1f} MHz, bin {1e-3 / span:.1f} kHz", fontsize=9)
        axes.grid(alpha=0.3)
    panels[-1].set_xlabel("frequency / f_out")
    figure.suptitle(f"Model edge train at {fin / 1e9:.1f} GHz input, measured delays and noise floor", fontsize=9)
    figure.tight_layout()
    figure.savefig(image)

    Path(summary).write_text("\n".join(lines).rstrip() + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    try:
        main(*sys.argv[1:])
    except model.ModelError as error:
        sys.exit(f"spectrum.py: {error}")
