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
            if line.startswith("miss:"):
                print(line)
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
