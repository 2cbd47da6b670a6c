# ---------------------------------------------------------------------------
# test_periods.py     rotation period check on known edge trains
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIN = 1.6e9
T_IN = 1 / FIN
VDD = 1.8
SLEW = 20e-12


def write_run(folder, periods, ratio=4.5, settle=3, cycles=1):
    rises = 0.5e-9 + np.concatenate([[0], np.cumsum(periods)])
    times, values = [0.0], [0.0]
    for rise in rises:
        for start, level in ((rise, VDD), (rise + 2 * T_IN, 0.0)):
            times += [start, start + SLEW]
            values += [values[-1], level]
    times.append(rises[-1] + 6 * T_IN)
    values.append(0.0)
    with (folder / "spur.txt").open("w") as stream:
        stream.write(" time out\n")
        for time, value in zip(times, values):
            stream.write(f" {time:.6e} {value:.6e}\n")
    (folder / "spur_plan.txt").write_text(
        f"fin {FIN}\nvdd {VDD}\nratio {ratio}\nsettle {settle}\ncycles {cycles}\n")


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "periods_post.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_steady_rotation_has_no_wrong_period(tmp_path):
    write_run(tmp_path, [4.5 * T_IN] * 14)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "wrong_periods = 0"


@pytest.mark.parametrize("position", [3, 7, 10])
def test_a_late_select_period_is_counted(tmp_path, position):
    periods = [4.5 * T_IN] * 14
    periods[position] = 4 * T_IN
    periods[position + 1] = 5 * T_IN
    write_run(tmp_path, periods)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.split("=")[1]) >= 1


def test_periods_of_the_other_ratio_are_all_wrong(tmp_path):
    write_run(tmp_path, [3.5 * T_IN] * 16)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert int(result.stdout.split("=")[1]) >= 7


def test_dead_output_gives_no_figure(tmp_path):
    write_run(tmp_path, [])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "wrong_periods" not in result.stdout
