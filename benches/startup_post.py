#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup_post.py     correct periods after power-up or a forced ring
# ---------------------------------------------------------------------------

import measure

RING = [f"r{k}" for k in range(measure.PHASES)]


def figures(folder):
    plan = measure.Plan(folder / "startup_plan.txt")
    measure.check_environment(plan, ["fin", "vdd", "ratio"])
    fin, vdd = plan.positive("fin"), plan.positive("vdd")
    start = plan.word("ring")
    if start != "ramp" and (len(start) != measure.PHASES or set(start) - {"0", "1"}):
        raise measure.MeasureError(f"ring must be ramp or eight bits, not {start}")

    table = measure.read_table(folder / "startup.txt", ["out", *RING])
    time = table["time"]
    ring = [table[name] for name in RING]

    # The .ic values must hold at the first sample
    if start != "ramp":
        if time[0] != 0:
            raise measure.MeasureError("startup.txt does not begin at t = 0")
        found = measure.ring_state(ring, vdd / 2)
        if found != start:
            raise measure.MeasureError(f"ring reads {found} at t = 0, the .ic asked for {start}")

    t_judge, t_end = plan.number("tjudge"), plan.number("tend")
    if not 0 <= t_judge < t_end:
        raise measure.MeasureError("tjudge must lie before tend")
    if time[-1] < t_end - 1e-12:
        raise measure.MeasureError(f"data ends at {time[-1]:.4g} s, before tend")
    bad = measure.bad_periods(time, table["out"], ring, vdd, fin, plan.positive("ratio"), t_judge, t_end)
    return {"bad_periods": bad}


if __name__ == "__main__":
    measure.run_post(figures)
