#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py            datasheet plots from bench run folders
# ---------------------------------------------------------------------------
"""Usage:
  plots.py periods RUN_FOLDER OUT.png           output periods of a count run
  plots.py spurs OUT.png RUN_FOLDER...          spurs of rotation runs
  plots.py corners VALUES.csv ROW LIMIT OUT.png a row's figures at each corner, every seed
  plots.py model OUT.png RUN_FOLDER...          model against transistors, model bench runs
"""

import csv
import re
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


CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def plot_corners(values, row, limit, output):
    found = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row and record["value"]:
                where = record["where"]
                ratio = re.search(r"ratio=([\d.]+)", where)
                key = (where.split()[0], ratio.group(1) if ratio else "")
                found.setdefault(key, []).append(float(record["value"]))
    if not found:
        sys.exit(f"no figures of {row} in {values}")
    unit = {"spur": "dBc", "phase_steps": "ps"}.get(row, "")

    figure, axes = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    ratios = sorted({ratio for _, ratio in found})
    for shift, ratio in zip(np.linspace(-0.12, 0.12, max(len(ratios), 2)), ratios):
        for x, corner in enumerate(CORNERS):
            points = found.get((corner, ratio), [])
            axes.plot(np.full(len(points), x + shift), points, "o", markersize=3,
                      color=f"C{ratios.index(ratio)}", label=f"/{ratio}" if x == 0 and ratio else None)
    axes.axhline(limit, color="red", linewidth=0.8)
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel(unit)
    axes.set_title(f"{row}, every mismatch seed at each corner, limit in red", fontsize=9)
    if ratios != [""]:
        axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def logged(path, name):
    match = re.search(rf"^{name} = (\S+)$", path.read_text(errors="replace"), re.MULTILINE)
    if not match:
        sys.exit(f"no {name} in {path}")
    return float(match.group(1))


def plot_model(output, folders):
    model, transistors = [], []
    for folder in folders:
        log = Path(folder) / "command.log"
        model.append(logged(log, "model_worst_dbc"))
        transistors.append(logged(log, "transistor_worst_dbc"))

    figure, axes = plt.subplots(figsize=(4.0, 3.6), dpi=100)
    axes.plot(transistors, model, "o", markersize=4)
    low, high = min(model + transistors) - 3, max(model + transistors) + 3
    axes.plot([low, high], [low, high], color="grey", linewidth=0.8)
    axes.fill_between([low, high], [low - 3, high - 3], [low + 3, high + 3], color="grey", alpha=0.15)
    axes.set_xlabel("transistors, extracted core (dBc)")
    axes.set_ylabel("model (dBc)")
    axes.set_title("worst spur, one point per seed, tt, 3 dB band", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "periods":
        plot_periods(sys.argv[2], sys.argv[3])
    elif len(sys.argv) >= 4 and sys.argv[1] == "spurs":
        plot_spurs(sys.argv[2], sys.argv[3:])
    elif len(sys.argv) == 6 and sys.argv[1] == "corners":
        plot_corners(sys.argv[2], sys.argv[3], float(sys.argv[4]), sys.argv[5])
    elif len(sys.argv) >= 4 and sys.argv[1] == "model":
        plot_model(sys.argv[2], sys.argv[3:])
    else:
        sys.exit(__doc__)
