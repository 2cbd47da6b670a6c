#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py            datasheet plots from bench run folders
# ---------------------------------------------------------------------------
"""Usage:
  plots.py periods RUN_FOLDER OUT.png      output periods of a count run
  plots.py spurs OUT.png RUN_FOLDER...     spurs of rotation runs
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import spur_post  # noqa: E402


def plot_periods(folder, output):
    folder = Path(folder)
    plan = measure.Plan(folder / "count_plan.txt")
    fin, vdd = plan.positive("fin"), plan.positive("vdd")
    table = measure.read_table(folder / "count.txt", ["out"])
    edges = measure.rising_edges(table["time"], table["out"], vdd / 2)
    periods = np.diff(edges) * fin

    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axes.plot(np.arange(len(periods)), periods, ".", markersize=3)
    for change in plan.numbers("changes"):
        axes.axvline(np.searchsorted(edges, change), color="grey", linewidth=0.8)
    axes.set_xlabel("output period")
    axes.set_ylabel("period (input periods)")
    axes.set_ylim(3.0, 5.0)
    axes.set_title(f"count bench, {fin / 1e9:.1f} GHz input, mode changes marked", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_spurs(output, folders):
    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    offsets = np.linspace(-0.3, 0.3, max(len(folders), 2))
    for offset, folder in zip(offsets, folders):
        folder = Path(folder)
        figures = spur_post.figures(folder)
        spurs = [figures[f"spur_m{m}_dbc"] for m in range(1, 8)]
        axes.bar(np.arange(1, 8) + offset, np.array(spurs) + 120, bottom=-120, width=0.12,
                 label=folder.name.rpartition("_")[2] if "sample" in folder.name else folder.name)
    axes.axhline(-40, color="red", linewidth=0.8)
    axes.set_xlabel("spur at m f_out / 8, m")
    axes.set_ylabel("dBc")
    axes.set_ylim(-120, -20)
    axes.set_title("fractional spurs, one bar per mismatch seed, limit in red", fontsize=9)
    axes.legend(fontsize=6, ncol=5, title="seed", title_fontsize=6)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "periods":
        plot_periods(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] == "spurs":
        plot_spurs(sys.argv[2], sys.argv[3:])
    else:
        sys.exit(__doc__)
