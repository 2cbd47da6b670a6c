#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# escape_post.py      time for the divider to leave an off-cycle start
# ---------------------------------------------------------------------------

import measure

# Start word (a, b, c, d) at D0, D2, D0B, D2B for each start class
CLASSES = ["1111", "0000", "0101", "0001", "0111"]
LATCH_NODES = ["d0", "d0b", "d1", "d1b", "d2", "d2b", "d3", "d3b"]
OUTPUT_PERIOD = 4           # input periods


def start_levels(word):
    """Level of each latch node in the start word, as 0 or 1."""
    a, b, c, d = (int(bit) for bit in word)
    return {"d0": a, "d0b": c, "d1": 1 - c, "d1b": 1 - a,
            "d2": b, "d2b": d, "d3": 1 - d, "d3b": 1 - b}


def check_start(table, word, vdd, split):
    """The .ic must hold at the first sample, each Dk split above its DkB."""
    if table["time"][0] != 0:
        raise measure.MeasureError("escape.txt does not begin at t = 0")
    tolerance = split / 4
    for name, level in start_levels(word).items():
        asked = level * vdd + (split / 2 if not name.endswith("b") else -split / 2)
        found = table[name][0]
        if abs(found - asked) > tolerance:
            raise measure.MeasureError(f"{name} reads {found:.6g} V at t = 0, the .ic asked for {asked:.6g} V")


def figures(folder):
    plan = measure.Plan(folder / "escape_plan.txt")
    measure.check_environment(plan, ["fin", "vdd", "start"])
    fin, vdd = plan.positive("fin"), plan.positive("vdd")
    split = plan.positive("split")
    start = plan.count("start")
    if start >= len(CLASSES):
        raise measure.MeasureError(f"start {start} names no class, 0 to {len(CLASSES) - 1} do")

    table = measure.read_table(folder / "escape.txt", ["ck", "ckb", *LATCH_NODES])
    time = table["time"]
    check_start(table, CLASSES[start], vdd, split)
    if time[-1] < plan.positive("tstop") * (1 - 1e-6):
        raise measure.MeasureError(f"data ends at {time[-1]:.4g} s, before tstop")

    pairs = [(table[f"d{k}"], table[f"d{k}b"]) for k in range(4)]
    escaped = measure.escape_time(time, table["ck"], table["ckb"], pairs, vdd, fin)

    # A divider still stuck at the end reads the whole run.
    if escaped is None:
        escaped = float(time[-1])
    return {"escape_periods": escaped * fin / OUTPUT_PERIOD, "escape_ns": escaped * 1e9}


if __name__ == "__main__":
    measure.run_post(figures)
