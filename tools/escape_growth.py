#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# escape_growth.py    latch imbalance at each hold end
# ---------------------------------------------------------------------------
"""Usage: escape_growth.py RUN_FOLDER  (an escape run folder of signoff sim)"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

NODES = ["ck", "ckb", "d0", "d0b", "d1", "d1b", "d2", "d2b", "d3", "d3b"]


def imbalance(time, ck, ckb, pairs, vdd, fin):
    """Hold-end times and the smallest pair difference of the latches ending hold there."""
    level, t_in = vdd / 2, 1 / fin
    rows = []
    for clock, latches in ((ck, measure.CK_LATCHES), (ckb, measure.CKB_LATCHES)):
        for edge in measure.hold_ends(time, clock, level, t_in):
            gap = min(abs(np.interp(edge, time, pairs[k][0]) - np.interp(edge, time, pairs[k][1]))
                      for k in latches)
            rows.append((float(edge), float(gap)))
    rows.sort()
    return np.array(rows)


def main(folder):
    folder = Path(folder)
    plan = measure.Plan(folder / "escape_plan.txt")
    fin, vdd = plan.positive("fin"), plan.positive("vdd")
    table = measure.read_table(folder / "escape.txt", NODES)
    pairs = [(table[f"d{k}"], table[f"d{k}b"]) for k in range(4)]
    rows = imbalance(table["time"], table["ck"], table["ckb"], pairs, vdd, fin)

    print(f"{'Hold end (ns)':>14} {'Smallest pair difference (mV)':>31}")
    for edge, gap in rows:
        print(f"{edge * 1e9:14.3f} {gap * 1e3:31.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1]))
