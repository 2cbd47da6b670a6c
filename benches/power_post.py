#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power_post.py       mean supply current over whole rotations
# ---------------------------------------------------------------------------

import measure

CURRENT = "i(vdd)"


def figures(folder):
    plan = measure.Plan(folder / "power_plan.txt")
    measure.check_environment(plan, ["fin", "vdd", "ratio"])
    fin, vdd = plan.positive("fin"), plan.positive("vdd")
    table = measure.read_table(folder / "power.txt", ["out", CURRENT])
    edges = measure.rising_edges(table["time"], table["out"], vdd / 2)
    current = measure.supply_current(table["time"], table[CURRENT], edges, fin, plan.positive("ratio"),
                                     plan.count("settle"), plan.count("cycles"))
    return {"idd_ma": 1e3 * current}


if __name__ == "__main__":
    measure.run_post(figures)
