#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# periods_post.py     wrong output periods of a steady rotation
# ---------------------------------------------------------------------------

import numpy as np

import measure


def figures(folder):
    plan = measure.Plan(folder / "spur_plan.txt")
    measure.check_environment(plan, ["fin", "vdd", "ratio"])
    fin, vdd, ratio = plan.positive("fin"), plan.positive("vdd"), plan.positive("ratio")
    settle, cycles = plan.count("settle"), plan.count("cycles")
    t_in = 1 / fin

    table = measure.read_table(folder / "spur.txt", ["out"])
    edges = measure.rising_edges(table["time"], table["out"], vdd / 2)
    if len(edges) <= settle:
        raise measure.MeasureError(f"OUT has {len(edges)} rising edges, fewer than settle + 1")

    # Every period of the judged cycles should last ratio input periods
    periods = measure.PHASES * cycles
    expected = edges[settle] + np.arange(periods + 1) * ratio * t_in
    if expected[-1] > table["time"][-1]:
        raise measure.MeasureError("the run ends before the judged cycles do")
    return {"wrong_periods": measure.period_errors(edges, expected, t_in)}


if __name__ == "__main__":
    measure.run_post(figures)
