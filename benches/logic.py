# ---------------------------------------------------------------------------
# logic.py            test-mode benches in Icarus, and their figures
# ---------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "testmode.sv"
TIMEOUT = 300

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
    misses = re.finditer(r"^miss: " + pattern + r" at .* tcnt (\d+),", output, re.MULTILINE)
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


def main():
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
        counted = dict(re.findall(r"^(cases|checks|reset checks) = (\d+)$", output, re.MULTILINE))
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
