# ---------------------------------------------------------------------------
# test_core_caps.py   capacitance table and phase-spread bench
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from core_caps import net_caps, spread_pct  # noqa: E402

NETLIST = """* core, extracted by Magic
.subckt core P0 VSS
Cw0 p0 VSS 1.0e-15
Cw1 p0 p1 0.5f
Cw2 p1
+ VSS 1.5e-15
.ends
"""


def test_ground_and_coupling_summed(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST)
    caps = net_caps(path)
    assert caps["p0"] == pytest.approx(1.5e-15)
    assert caps["p1"] == pytest.approx(2.0e-15)
    assert caps["vss"] == pytest.approx(2.5e-15)


def test_spread_is_largest_deviation_from_mean():
    assert spread_pct([1.0, 1.0, 1.0, 1.0]) == 0.0
    assert spread_pct([0.99, 1.01, 1.0, 1.0]) == pytest.approx(1.0)


def bench(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    env = dict(os.environ, SIGNOFF_NETLIST=str(path))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "core_caps_post.py")],
                          env=env, capture_output=True, text=True)


def test_bench_prints_spread(tmp_path):
    lines = [f"Cw{k} p{k} VSS {10 + 0.01 * k}f" for k in range(8)]
    result = bench(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode == 0
    figure = [line for line in result.stdout.splitlines() if line.startswith("phase_cap_spread_pct")]
    assert float(figure[0].split("=")[1]) == pytest.approx(0.035 / 10.035 * 100, rel=1e-3)


def test_bench_fails_on_missing_phase(tmp_path):
    lines = [f"Cw{k} p{k} VSS 10f" for k in range(7)]
    result = bench(tmp_path, "\n".join(lines) + "\n")
    assert result.returncode != 0
    assert "p7" in result.stdout
