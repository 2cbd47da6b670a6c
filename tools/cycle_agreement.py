#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cycle_agreement.py  edge positions of two rotation cycles compared
# ---------------------------------------------------------------------------
"""Usage: cycle_agreement.py RUN_FOLDER...  (rotation runs made with cycles=2)"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

LIMIT_PS = 0.05


def differences(folder):
    plan = measure.Plan(folder / "spur_plan.txt")
    fin, vdd, ratio = plan.positive("fin"), plan.positive("vdd"), plan.positive("ratio")
    settle, cycles = plan.count("settle"), plan.count("cycles")
    if cycles < 2:
        raise measure.MeasureError(f"{folder}: {cycles} cycle, two are needed")
    table = measure.read_table(folder / "spur.txt", ["out"])
    t_out = ratio / fin

    # Each edge against the ideal train from the first judged rising edge
    rising = measure.rising_edges(table["time"], table["out"], vdd / 2)
    falling = measure.falling_edges(table["time"], table["out"], vdd / 2)
    judged = measure.rotation_edges(rising, settle, cycles)
    anchor = judged[0]
    falls = falling[falling > anchor][:len(judged) - 1]
    if len(falls) < len(judged) - 1:
        raise measure.MeasureError(f"{folder}: OUT stops falling")
    found = {}
    for name, edges in (("rising", judged[:-1]), ("falling", falls)):
        error = edges - anchor - np.arange(len(edges)) * t_out
        cycle = error.reshape(cycles, measure.PHASES)
        found[name] = 1e12 * np.max(np.abs(cycle[1] - cycle[0]))
    return found


def main():
    worst = 0.0
    for name in sys.argv[1:]:
        found = differences(Path(name))
        worst = max(worst, *found.values())
        print(f"{name}: rising {found['rising']:.4f} ps, falling {found['falling']:.4f} ps")
    verdict = "agree" if worst <= LIMIT_PS else "differ"
    print(f"largest difference between cycles {worst:.4f} ps: cycles {verdict} to {LIMIT_PS} ps")
    return 0 if worst <= LIMIT_PS else 1


if __name__ == "__main__":
    sys.exit(main())
