# ---------------------------------------------------------------------------
# test_noise_post.py  noise floor arithmetic on made-up stage noise
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import noise_post  # noqa: E402

F_OUT = 1.6e9 / 4.5
SLOPE = 1e10
SPOT = 1e-8            # V/sqrt(Hz) at 10 MHz
TOTAL = 1e-3           # V rms, integrated
FLICKER = 6e-4         # V rms of one device's flicker part


def raw(path, plot, names, rows):
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for n, row in enumerate(rows):
        lines.append(f" {n}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def folder(tmp_path, slopes=(SLOPE, SLOPE, SLOPE), bias=1e-5, stages=3):
    log = [f"bias_error = {bias}", f"fout = {F_OUT}"]
    log += [f"slope{k} = {s}" for k, s in enumerate(slopes, 1)]
    (tmp_path / "run.log").write_text("\n".join(log) + "\n")
    frequencies = [10 ** (6 + i / 20) for i in range(41)]
    for k in range(1, stages + 1):
        raw(tmp_path / f"noise{k}_spot.raw", "spectrum", ["frequency", "onoise_spectrum"],
            [(f, SPOT) for f in frequencies])
        raw(tmp_path / f"noise{k}_total.raw", "Integrated Noise",
            ["v(onoise_total)", "v(onoise_total.m.xa.msky130_fd_pr__nfet_01v8.1overf)",
             "v(inoise_total.m.xa.msky130_fd_pr__nfet_01v8.1overf)"],
            [(TOTAL, FLICKER, 1.0)])
    return tmp_path


def expected_floor(slopes):
    white = TOTAL ** 2 - FLICKER ** 2
    omega = 2 * math.pi * F_OUT
    return 10 * math.log10(sum(omega ** 2 * (white / F_OUT + SPOT ** 2) / s ** 2 for s in slopes))


def test_known_floor(tmp_path):
    values = noise_post.figures(folder(tmp_path))
    assert values["floor_dbc_hz"] == pytest.approx(expected_floor([SLOPE] * 3), abs=1e-6)
    jitter = math.sqrt(3 * (TOTAL ** 2 - FLICKER ** 2)) / SLOPE * 1e15
    assert values["jitter_fs"] == pytest.approx(jitter, rel=1e-9)


def test_half_slew_on_one_stage(tmp_path):
    slopes = (SLOPE, SLOPE / 2, SLOPE)
    values = noise_post.figures(folder(tmp_path, slopes=slopes))
    assert values["floor_dbc_hz"] == pytest.approx(expected_floor(slopes), abs=1e-6)
    assert values["floor_dbc_hz"] - expected_floor([SLOPE] * 3) == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_input_noise_not_counted(tmp_path):
    # the input-referred flicker of 1 V must not reach the white part
    values = noise_post.figures(folder(tmp_path))
    assert values["floor_dbc_hz"] < -100


@pytest.mark.parametrize("case", ["bias", "slope", "missing_stage", "garbled", "bad_number"])
def test_bad_input_fails(tmp_path, case):
    if case == "bias":
        path = folder(tmp_path, bias=2e-3)
    elif case == "slope":
        path = folder(tmp_path, slopes=(SLOPE, -SLOPE, SLOPE))
    elif case == "missing_stage":
        path = folder(tmp_path, stages=2)
    elif case == "garbled":
        path = folder(tmp_path)
        (path / "noise2_total.raw").write_text("Values:\n 0 oops\n")
    else:
        path = folder(tmp_path)
        text = (path / "noise1_spot.raw").read_text().replace("1.000000000000000e-08", "nope", 1)
        (path / "noise1_spot.raw").write_text(text)
    with pytest.raises(measure.MeasureError):
        noise_post.figures(path)
