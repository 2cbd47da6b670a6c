#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ledger_post.py      supply current of each block over whole rotations
# ---------------------------------------------------------------------------

import measure

BLOCKS = ["rx", "clk", "core", "ret", "ring", "mode", "feed"]


def figures(folder):
    plan = measure.Plan(folder / "ledger_plan.txt")
    measure.check_environment(plan, ["fin", "vdd", "ratio"])
    fin, vdd = plan.positive("fin"), plan.positive("vdd")
    columns = [f"i(v{block})" for block in BLOCKS]
    table = measure.read_table(folder / "ledger.txt", ["out", *columns])
    edges = measure.rising_edges(table["time"], table["out"], vdd / 2)
    values = {}
    for block, column in zip(BLOCKS, columns):
        current = measure.supply_current(table["time"], table[column], edges, fin, plan.positive("ratio"),
                                         plan.count("settle"), plan.count("cycles"))
        values[f"{block}_ma"] = 1e3 * current
    values["total_ma"] = sum(values.values())
    return values


if __name__ == "__main__":
    measure.run_post(figures)
