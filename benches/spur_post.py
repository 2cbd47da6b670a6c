#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# spur_post.py        fractional spurs and phase steps from OUT
# ---------------------------------------------------------------------------

import measure


def figures(folder):
    plan = measure.Plan(folder / "spur_plan.txt")
    measure.check_environment(plan, ["fin", "vdd", "ratio"])
    fin, vdd = plan.positive("fin"), plan.positive("vdd")
    table = measure.read_table(folder / "spur.txt", ["out"])
    rises = measure.rising_edges(table["time"], table["out"], vdd / 2)
    falls = measure.falling_edges(table["time"], table["out"], vdd / 2)
    return measure.spur_figures(rises, falls, fin, plan.positive("ratio"), plan.count("settle"), plan.count("cycles"))


if __name__ == "__main__":
    measure.run_post(figures)
