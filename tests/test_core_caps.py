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

from core_caps import device_count, link_mutuals, net_caps, spread_pct  # noqa: E402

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


def full_netlist(extra=""):
    """A netlist holding every net the table lists, 10 fF each to ground."""
    nets = ([f"d{k}" for k in range(4)] + [f"d{k}b" for k in range(4)] + ["ck", "ckb", "x"]
            + [f"p{k}" for k in range(8)] + [f"q{k}" for k in range(8)])
    lines = [f"C{i} {net} VSS 10f" for i, net in enumerate(nets)]
    return "\n".join(lines) + "\n" + extra


def test_link_mutuals_in_ring_order(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("C0 d0 d0b 1f\nC1 D0B D0 0.5f\nC2 d1 d1b 2f\nC3 d3b d3 4f\nC4 d2 d3 8f\n")
    mutuals = link_mutuals(path)
    assert [name for name, _ in mutuals] == ["0-1", "1-2", "2-3", "3-0"]
    assert [c * 1e15 for _, c in mutuals] == pytest.approx([1.5, 2.0, 0.0, 4.0])


def test_device_count_counts_fingers(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text("X0 a b c d sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\nX1 a b c d sky130_fd_pr__pfet_01v8\n"
                    "C0 a b 1f\n")
    assert device_count(path) == 2


def run_table(tmp_path, text):
    path = tmp_path / "core.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "tools" / "core_caps.py"), str(path),
                           "--gds", str(tmp_path / "none.gds")],
                          capture_output=True, text=True)


def test_table_lists_mux_node_and_links(tmp_path):
    result = run_table(tmp_path, full_netlist("C99 d2 d2b 3f\n"))
    assert result.returncode == 0
    assert any(line.split()[:2] == ["X", "10.000"] for line in result.stdout.splitlines())
    assert any(line.split()[:2] == ["2-3", "3.000"] for line in result.stdout.splitlines())
    assert "Devices: 0" in result.stdout


def test_table_fails_on_missing_mux_node(tmp_path):
    text = "\n".join(line for line in full_netlist().splitlines() if " x " not in line) + "\n"
    result = run_table(tmp_path, text)
    assert result.returncode != 0
    assert "x" in result.stdout.split(":")[1].split()
