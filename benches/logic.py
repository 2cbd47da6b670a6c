# ---------------------------------------------------------------------------
# logic.py            test-mode benches in Icarus, and their figures
# ---------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "testmode.sv"
TIMEOUT = 300
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# SDF of the routed design at one corner, late delays with the 5 % derate
SDF_SCRIPT = """
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -late 1.05
write_sdf -digits 4 $::env(SDF)
"""

BENCHES = (
    ("testmode_tb", ROOT / "benches" / "testmode_tb.sv", ("failures", "modes_passed")),
    ("testmode_reset_tb", ROOT / "benches" / "testmode_reset_tb.sv", ("unknown_outputs",)),
)


def run(step, command, log):
    """Run one step into its log. Returns its output, or None if it failed."""
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        log.write_text(f"{error}\n")
        print(f"{step} failed: {error}")
        return None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"{step} failed with exit code {result.returncode}, see {log}")
        for line in (result.stdout + result.stderr).splitlines()[-10:]:
            print(f"  {line}")
        return None
    return result.stdout


def figures(step, output, names):
    """Each named figure printed once as a whole number. Missing ones are left out."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) == 1:
            values[name] = int(found[0])
        else:
            print(f"{step}: no single figure {name} in its output")
    return values


def crossing_summary(cases, output):
    """One line per corner, mode and TEST position of the crossing sweep.

    Every case reads the exact count or is named by its OUTT shift among the
    misses, with the count it read. Consecutive shifts that miss are joined.
    """
    pattern = r"crossing_(\w+?)_(div\w+?)_test(\d+)_([\d.]+)ps"
    shifts = {}
    for line in cases.read_text().splitlines():
        found = re.search(pattern + r"\.txt$", line)
        if found:
            shifts.setdefault(found.groups()[:3], []).append(float(found[4]))
    counts = {}
    counted = r" at .* tcnt (\d+), expected tdone 1 "
    misses = re.finditer(r"^miss: " + pattern + counted, output, re.MULTILINE)
    for found in misses:
        counts.setdefault(found.groups()[:3], {})[float(found[4])] = int(found[5])

    lines = []
    for key in sorted(shifts):
        points = sorted(shifts[key])
        missed = counts.get(key, {})
        runs = []
        for index, shift in enumerate(points):
            if shift not in missed:
                continue
            if runs and runs[-1][2] == index - 1 and runs[-1][3] == missed[shift]:
                runs[-1][1:3] = [shift, index]
            else:
                runs.append([shift, shift, index, missed[shift]])
        listed = ", ".join(f"{low:.1f} to {high:.1f} ps read {count}"
                           for low, high, _, count in runs)
        corner, mode, position = key
        lines.append(f"crossing {corner} {mode} test{position}: {len(points)} cases, "
                     f"{len(points) - len(missed)} exact" + (f", {listed}" if listed else ""))
    return lines


def gates(results, folder):
    """Crossing sweep on the routed netlist with its SDF at the slow and fast corners.

    Returns the exit status. Every check of the sweep's cases is run, and
    the count checks are summarised as in the RTL bench.
    """
    folder.mkdir(parents=True, exist_ok=True)
    trains = folder / "trains"
    if run("trains", [sys.executable, str(ROOT / "benches" / "logic_trains.py"), str(trains)],
           folder / "trains.log") is None:
        return 1

    # The bleeder's specify path names VPWR, which the models without power
    # pins lack, and Icarus rejects the whole library for it. The cell is not
    # used, so its path is dropped from a copy.
    models = CELLS / "verilog"
    try:
        text = (models / "sky130_fd_sc_hd.v").read_text()
    except OSError as error:
        print(f"cell models: {error}")
        return 1
    cells = folder / "cells.v"
    cells.write_text("".join(line for line in text.splitlines(keepends=True)
                             if "(SHORT => VPWR)" not in line))
    script = folder / "sdf.tcl"
    script.write_text(SDF_SCRIPT)

    status = 0
    for corner, liberty in LIBERTY.items():
        sdf = folder / f"{corner}.sdf"
        environment = dict(os.environ, RESULTS=str(results), SDF=str(sdf),
                           LIBERTY=str(CELLS / "lib" / liberty),
                           SDC=str(ROOT / "flow" / "constraint.sdc"))
        try:
            made = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                  cwd=folder, env=environment, capture_output=True, text=True,
                                  timeout=TIMEOUT)
        except (OSError, subprocess.TimeoutExpired) as error:
            made = None
            print(f"{corner} sdf failed: {error}")
        if made is None or made.returncode != 0 or not sdf.is_file():
            print(f"{corner} sdf: no SDF written, see {folder}")
            status = 1
            continue

        # Max delays of the SDF triplets
        image = folder / f"gates_{corner}.vvp"
        source = ROOT / "benches" / "testmode_tb.sv"
        if run(f"{corner} compile", ["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax",
                                     "-DGATES", f'-DSDF="{sdf}"', "-o", str(image), str(source),
                                     str(results / "6_final.v"), str(models / "primitives.v"),
                                     str(cells)], folder / f"gates_{corner}_compile.log") is None:
            status = 1
            continue
        cases = folder / f"cases_{corner}.list"
        cases.write_text("".join(line + "\n" for line in
                                 (trains / "cases.list").read_text().splitlines()
                                 if f"/crossing_{corner}_" in line))
        output = run(f"{corner} run", ["vvp", "-n", str(image), f"+cases={cases}"],
                     folder / f"gates_{corner}.log")
        if output is None:
            status = 1
            continue
        print("\n".join(crossing_summary(cases, output)))
        other = [line for line in output.splitlines()
                 if line.startswith("miss:") and "expected tdone 1 " not in line]
        print(f"{corner}: {len(other)} missed checks other than the count")
        for line in other[:3]:
            print(f"  {line}")
    return status


def main():
    parser = argparse.ArgumentParser(description="test-mode benches in Icarus")
    parser.add_argument("--gates", type=Path, metavar="RESULTS",
                        help="run the crossing sweep on the routed netlist in RESULTS instead")
    args = parser.parse_args()
    if args.gates:
        return gates(args.gates.resolve(), ROOT / "build" / "logic_gates")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    status = 0

    # Edge trains
    trains = folder / "trains"
    cases = trains / "cases.list"
    made = run("trains", [sys.executable, str(ROOT / "benches" / "logic_trains.py"), str(trains)],
               folder / "trains.log")
    if made is None:
        status = 1
    else:
        print(made.strip())

    # Benches
    results = {}
    for name, source, names in BENCHES:
        if name == "testmode_tb" and made is None:
            continue
        image = folder / f"{name}.vvp"
        if run(f"{name} compile", ["iverilog", "-g2012", "-o", str(image), str(source), str(RTL)],
               folder / f"{name}_compile.log") is None:
            status = 1
            continue
        output = run(f"{name} run", ["vvp", "-n", str(image), f"+cases={cases}"],
                     folder / f"{name}.log")
        if output is None:
            status = 1
            continue
        for line in output.splitlines():
            if line.startswith("miss:") and not line.startswith("miss: crossing_"):
                print(line)
        if name == "testmode_tb":
            print("\n".join(crossing_summary(cases, output)))
        counted = dict(re.findall(r"^(cases|checks|late results|reset checks) = (\d+)$", output, re.MULTILINE))
        print(f"{name}: " + ", ".join(f"{value} {key}" for key, value in counted.items()))
        values = figures(name, output, names)
        if len(values) < len(names):
            status = 1
        results.update(values)

    for name in ("failures", "modes_passed", "unknown_outputs"):
        if name in results:
            print(f"{name} = {results[name]}")
    return status


if __name__ == "__main__":
    sys.exit(main())
