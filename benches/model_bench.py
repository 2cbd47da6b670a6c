#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_bench.py      spur model against the macro's rotation, one seed
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import measure
import phases_post

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import awarot_model  # noqa: E402

TOP = ROOT / "spice" / "awarot.spice"
DECK = ROOT / "benches" / "model.sp"


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def subcircuits(path):
    names = re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), flags=re.I | re.M)
    return {name.lower() for name in names}


def blocks(path, given, lines=None):
    """The macro's hand-written blocks, includes inlined, without the cells signoff gives.

    The netlist holds the leaf cells and the extracted core, so the schematic
    core of spice/core.spice must not be defined a second time.
    """
    lines = [] if lines is None else lines
    skipping = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            if keyword == ".ends":
                skipping = None
            continue
        if keyword == ".include":
            blocks(ROOT / words[1].strip("'\""), given, lines)
        elif keyword == ".subckt" and words[1].lower() in given:
            skipping = words[1]
        else:
            lines.append(line)
    return lines


def write_deck(folder, header, netlist, fin):
    given = subcircuits(netlist)
    if "core" not in given:
        raise measure.MeasureError(f"{netlist} holds no core")
    (folder / "blocks.spice").write_text("\n".join(blocks(TOP, given)) + "\n")

    text = DECK.read_text()
    for key, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT), ("@FIN@", f"{fin:.9g}")):
        text = text.replace(key, str(value))
    deck = folder / "model_run.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return deck


def simulate(folder, deck):
    with (folder / "model_run.log").open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "model_run.log").read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, flags=re.I | re.M):
        raise measure.MeasureError(f"ngspice failed (exit {result.returncode}), see {folder / 'model_run.log'}")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def held_delays(folder, fin, vdd, t_judge):
    t_in, level = 1 / fin, vdd / 2
    rising, falling = [], []
    for k in range(measure.PHASES):
        table = measure.read_table(folder / f"held_{k}.txt", ["out"])
        time, out = table["time"], table["out"]
        rising.append(phases_post.edge_delays(time, out, level, t_in, t_judge, measure.rising_edges, k))
        falling.append(phases_post.edge_delays(time, out, level, t_in, t_judge, measure.falling_edges, k))
    rises = phases_post.unwrapped_mean(rising, t_in)
    falls = phases_post.unwrapped_mean(falling, t_in)
    return rises, awarot_model.align_falls(rises, falls, t_in)


def transistor_spurs(folder, fin, vdd, ratio, name, settle, cycles):
    table = measure.read_table(folder / f"rotation_{name}.txt", ["out"])
    rises = measure.rising_edges(table["time"], table["out"], vdd / 2)
    falls = measure.falling_edges(table["time"], table["out"], vdd / 2)
    return measure.spur_figures(rises, falls, fin, ratio, settle, cycles)


def figures(folder):
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_FIN"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} not set")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    fin = awarot_model.positive(os.environ["SIGNOFF_FIN"], "SIGNOFF_FIN")

    simulate(folder, write_deck(folder, header, netlist, fin))
    plan = measure.Plan(folder / "model_plan.txt")
    measure.check_environment(plan, ["fin", "vdd"])
    vdd = plan.positive("vdd")
    settle, cycles = plan.count("settle"), plan.count("cycles")

    rises, falls = held_delays(folder, fin, vdd, plan.positive("tjudge"))
    awarot_model.write_delays(folder / "delays.txt", fin, rises, falls, "model bench, macro with the extracted core")
    model = awarot_model.figures(rises, falls, fin)

    values = {}
    transistor_worst = []
    for ratio, name in ((3.5, "3p5"), (4.5, "4p5")):
        spurs = transistor_spurs(folder, fin, vdd, ratio, name, settle, cycles)
        values[f"model_div{name}_dbc"] = model[f"div{name}_worst_dbc"]
        values[f"transistor_div{name}_dbc"] = spurs["worst_dbc"]
        values[f"transistor_div{name}_step_rms_ps"] = spurs["step_rms_ps"]
        transistor_worst.append(spurs["worst_dbc"])
    values["model_step_rms_ps"] = model["step_rms_ps"]
    values["model_worst_dbc"] = model["worst_dbc"]
    values["transistor_worst_dbc"] = max(transistor_worst)
    values["spur_error_db"] = abs(values["model_worst_dbc"] - values["transistor_worst_dbc"])
    return values


if __name__ == "__main__":
    measure.run_post(figures)
