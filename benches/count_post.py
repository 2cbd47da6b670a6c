#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# count_post.py       edge count, periods and margins of count
# ---------------------------------------------------------------------------

import measure

COLUMNS = ["out", "outt"] + [f"{group}{k}" for group in "psrq" for k in range(measure.PHASES)]


def figures(folder):
    plan = measure.Plan(folder / "count_plan.txt")
    measure.check_environment(plan, ["fin", "vdd"])
    table = measure.read_table(folder / "count.txt", COLUMNS)
    return measure.count_figures(
        table,
        fin=plan.positive("fin"),
        vdd=plan.positive("vdd"),
        modes=plan.numbers("modes"),
        changes=plan.numbers("changes"),
        near=plan.numbers("near"),
        latency=plan.count("latency"),
        settle=plan.count("settle"),
    )


if __name__ == "__main__":
    measure.run_post(figures)
