import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.data import write
from measure.gain import figures


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.gain", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def ramp(vin, pad):
    return {"time": 1e-5 * np.arange(len(vin)), "src": vin, "pad": pad}


def sweep(slope, start=0.0, stop=1.8, step=0.01):
    """a slow ramp, straight from 0.15 to 1.45 V and clipped hard outside so a wider fit would show"""
    vin = np.round(np.arange(start, stop + step / 2, step), 6)
    pad = 0.004 + slope * vin
    pad = np.where(vin < 0.15, 0.004 + slope * 0.15 - 0.5 * (0.15 - vin), pad)
    pad = np.where(vin > 1.45, 0.004 + slope * 1.45, pad)
    return ramp(vin, pad)


@pytest.mark.parametrize("slope", [0.995, 1.005])
def test_error_is_absolute(tmp_path, slope):
    write(tmp_path / "gain.dat", sweep(slope))
    result = figures(tmp_path)
    assert result["error_pct"] == pytest.approx(0.5, rel=1e-4)
    assert result["slope"] == pytest.approx(slope, rel=1e-7)


def test_descending_sweep(tmp_path):
    wave = sweep(0.9992)
    write(tmp_path / "gain.dat", ramp(wave["src"][::-1], wave["pad"][::-1]))
    assert figures(tmp_path)["error_pct"] == pytest.approx(0.08, rel=1e-4)


def test_least_squares_not_end_points(tmp_path):
    wave = sweep(1.0)
    wave["pad"] = wave["pad"] + np.where(np.isclose(wave["src"], 1.4), 0.01, 0.0)
    write(tmp_path / "gain.dat", wave)
    vin = wave["src"][(wave["src"] >= 0.2) & (wave["src"] <= 1.4 + 1e-9)]
    expected = np.polyfit(vin, vin + np.where(np.isclose(vin, 1.4), 0.01, 0.0), 1)[0]
    assert figures(tmp_path)["slope"] == pytest.approx(expected, rel=1e-7)
    assert abs(expected - 1) < 1e-3


def test_ten_points_enough(tmp_path):
    vin = np.linspace(0.2, 1.4, 10)
    write(tmp_path / "gain.dat", ramp(vin, 0.998 * vin))
    assert figures(tmp_path)["error_pct"] == pytest.approx(0.2, rel=1e-4)


def test_too_few_points(tmp_path):
    vin = np.linspace(0.2, 1.4, 9)
    write(tmp_path / "gain.dat", ramp(vin, vin))
    with pytest.raises(MeasureError, match="9 points"):
        figures(tmp_path)


@pytest.mark.parametrize("start, stop", [(0.22, 1.8), (0.0, 1.38)])
def test_sweep_short_of_an_end(tmp_path, start, stop):
    write(tmp_path / "gain.dat", sweep(1.0, start, stop))
    with pytest.raises(MeasureError, match="not 0.2 to 1.4 V"):
        figures(tmp_path)


def test_ends_within_ten_millivolts(tmp_path):
    write(tmp_path / "gain.dat", sweep(1.0, 0.205, 1.395))
    assert figures(tmp_path)["error_pct"] == pytest.approx(0, abs=1e-6)


def test_command_line(tmp_path):
    write(tmp_path / "gain.dat", sweep(1.005))
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["error_pct", "slope"]
    assert float(lines["error_pct"]) == pytest.approx(0.5, rel=1e-4)


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "gain.dat" in result.stderr


def test_garbled_file(tmp_path):
    (tmp_path / "gain.dat").write_text("time src pad\n0 0 0\n1e-5 0.1\n")
    assert command(tmp_path).returncode != 0


def test_missing_column(tmp_path):
    write(tmp_path / "gain.dat", {"time": np.linspace(0, 1e-3, 50), "src": np.linspace(0, 1.8, 50),
                                  "out": np.linspace(0, 1.8, 50)})
    result = command(tmp_path)
    assert result.returncode != 0
    assert "pad" in result.stderr
