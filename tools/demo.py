#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# demo.py             output period, spurs, steps and current of a run
# ---------------------------------------------------------------------------
"""Usage: demo.py OUT_FOLDER  (the --out folder of a power run of signoff sim)"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main(out):
    runs = sorted(Path(out).glob("spec/power/*/power.txt"))
    if len(runs) != 1:
        sys.exit(f"expected one power run under {out}, found {len(runs)}")
    folder = runs[0].parent
    plan = measure.Plan(folder / "power_plan.txt")
    fin, vdd, ratio = plan.positive("fin"), plan.positive("vdd"), plan.positive("ratio")
    settle, cycles = plan.count("settle"), plan.count("cycles")
    table = measure.read_table(folder / "power.txt", ["out", "i(vdd)"])
    time, out = table["time"], table["out"]

    rising = measure.rising_edges(time, out, vdd / 2)
    falling = measure.falling_edges(time, out, vdd / 2)
    judged = measure.rotation_edges(rising, settle, cycles)
    spurs = measure.spur_figures(rising, falling, fin, ratio, settle, cycles)
    current = measure.supply_current(time, table["i(vdd)"], rising, fin, ratio, settle, cycles)

    periods = np.diff(judged) * fin
    print(f"run               {folder}")
    print(f"input             {fin / 1e9:.2f} GHz, divide by {ratio:g}, tt, nominal devices")
    print(f"output period     {np.mean(periods):.4f} input periods "
          f"({np.min(periods):.3f} to {np.max(periods):.3f} over {len(periods)} periods)")
    for m in range(1, measure.PHASES):
        print(f"spur at {m} fout/8  {spurs[f'spur_m{m}_dbc']:8.1f} dBc")
    print(f"worst spur        {spurs['worst_dbc']:8.1f} dBc (both edges of OUT)")
    print(f"phase step RMS    {spurs['step_rms_ps']:8.3f} ps")
    print(f"supply current    {1e3 * current:8.3f} mA")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
