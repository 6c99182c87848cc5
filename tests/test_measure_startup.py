import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.data import write
from measure.startup import figures

STEP = 10e-9
RAMP = 20e-6
RISE, FALL, END = 50e-6, 70e-6, 100e-6
EDGE = 10e-9
SRC = 0.9

# vdd reaches 99.9% of 1.8 V at 19.98 us
RAMPED = 0.999 * RAMP


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.startup", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def bench(ramp_tau, pd_tau, miss=0.9):
    """pad starts miss below src and closes in exponentially after the ramp and after pd falls"""
    time = np.round(STEP * np.arange(int(round(END / STEP)) + 1), 12)
    vdd = 1.8 * np.clip(time / RAMP, 0, 1)
    pd = vdd * np.interp(time, [0, RISE, RISE + EDGE, FALL, FALL + EDGE], [0, 0, 1, 1, 0])
    src = np.full_like(time, SRC)

    pad = np.full_like(time, SRC - miss)
    after_ramp = (time >= RAMPED) & (time <= RISE)
    pad[after_ramp] = SRC - miss * np.exp(-(time[after_ramp] - RAMPED) / ramp_tau)
    after_fall = time >= FALL
    pad[after_fall] = SRC - miss * np.exp(-(time[after_fall] - FALL) / pd_tau)
    return {"time": time, "vdd": vdd, "pd": pd, "src": src, "pad": pad}


def expected(tau, miss=0.9):
    return tau * np.log(miss / 0.01)


def measure(folder, *taus, **options):
    write(folder / "startup.dat", bench(*taus, **options))
    return figures(folder)


def test_power_down_window_longer(tmp_path):
    result = measure(tmp_path, 1e-6, 2e-6)
    assert result["t_ramp_us"] == pytest.approx(expected(1e-6) * 1e6, rel=1e-3)
    assert result["t_pd_us"] == pytest.approx(expected(2e-6) * 1e6, rel=1e-3)
    assert result["t_start_us"] == pytest.approx(expected(2e-6) * 1e6, rel=1e-3)


def test_ramp_window_longer(tmp_path):
    result = measure(tmp_path, 2.5e-6, 0.5e-6)
    assert result["t_ramp_us"] == pytest.approx(expected(2.5e-6) * 1e6, rel=1e-3)
    assert result["t_pd_us"] == pytest.approx(expected(0.5e-6) * 1e6, rel=1e-3)
    assert result["t_start_us"] == pytest.approx(expected(2.5e-6) * 1e6, rel=1e-3)


def test_pad_from_above(tmp_path):
    result = measure(tmp_path, 1e-6, 0.5e-6, miss=-0.5)
    assert result["t_ramp_us"] == pytest.approx(expected(1e-6, 0.5) * 1e6, rel=1e-3)


def test_outside_at_window_end_reports_whole_window(tmp_path):
    result = measure(tmp_path, 20e-6, 0.5e-6)
    assert result["t_ramp_us"] == pytest.approx((RISE - RAMPED) * 1e6, rel=1e-6)
    assert result["t_start_us"] == pytest.approx((RISE - RAMPED) * 1e6, rel=1e-6)


def test_outside_at_end_of_data(tmp_path):
    result = measure(tmp_path, 1e-6, 30e-6)
    assert result["t_pd_us"] == pytest.approx((END - FALL) * 1e6, rel=1e-6)


def test_pad_disturbed_along_pd_edge(tmp_path):
    # a slow pd edge pulls the pad away once pd leaves its rail, well before mid-rail, which must not count as a miss
    wave = bench(1e-6, 1e-6)
    slow = (wave["time"] > RISE) & (wave["time"] < RISE + 2e-6)
    wave["pd"][slow] = wave["vdd"][slow] * 0.25 * (wave["time"][slow] - RISE) / 1e-6
    high = (wave["time"] > RISE) & (wave["time"] < FALL)
    quiet = high & (wave["pd"] <= 0.02 * wave["vdd"])
    wave["pad"][quiet] = wave["pad"][wave["time"] <= RISE][-1]
    wave["pad"][high & ~quiet] = 0.0
    write(tmp_path / "startup.dat", wave)
    assert figures(tmp_path)["t_ramp_us"] == pytest.approx(expected(1e-6) * 1e6, rel=1e-3)


def test_in_band_throughout(tmp_path):
    wave = bench(1e-6, 1e-6)
    wave["pad"] = wave["src"] + 0.005
    write(tmp_path / "startup.dat", wave)
    result = figures(tmp_path)
    assert result["t_ramp_us"] == 0.0
    assert result["t_pd_us"] == 0.0


def test_pd_must_pulse_after_ramp(tmp_path):
    wave = bench(1e-6, 1e-6)
    wave["pd"] = np.zeros_like(wave["pd"])
    write(tmp_path / "startup.dat", wave)
    with pytest.raises(MeasureError, match="pd must rise once"):
        figures(tmp_path)


def test_pd_high_through_ramp(tmp_path):
    wave = bench(1e-6, 1e-6)
    wave["pd"] = np.where(wave["time"] < 30e-6, wave["vdd"], wave["pd"])
    write(tmp_path / "startup.dat", wave)
    with pytest.raises(MeasureError, match="pd must rise once"):
        figures(tmp_path)


def test_no_ramp(tmp_path):
    wave = bench(1e-6, 1e-6)
    wave["vdd"] = np.full_like(wave["vdd"], 1.8)
    write(tmp_path / "startup.dat", wave)
    with pytest.raises(MeasureError, match="does not ramp"):
        figures(tmp_path)


def test_command_line(tmp_path):
    write(tmp_path / "startup.dat", bench(1e-6, 2e-6))
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["t_start_us", "t_ramp_us", "t_pd_us"]
    assert float(lines["t_start_us"]) == pytest.approx(expected(2e-6) * 1e6, rel=1e-3)


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "startup.dat" in result.stderr


def test_garbled_file(tmp_path):
    (tmp_path / "startup.dat").write_text("time vdd pd src pad\n0 0 0 0.9 0\n1e-6 0.1 0 0.9\n")
    assert command(tmp_path).returncode != 0


def test_missing_column(tmp_path):
    wave = bench(1e-6, 2e-6)
    del wave["src"]
    write(tmp_path / "startup.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "src" in result.stderr
