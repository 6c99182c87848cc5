import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.data import write
from measure.supply import figures

EDGE = 10e-9
PLATEAU = 10e-6
DRIFT = 2.0  # A/s, 2 uA over a microsecond


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.supply", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def bench(currents, levels=None):
    """one plateau per current, a 1 mA kick after each step, a drift, and crowded samples early in each half"""
    count = len(currents)
    levels = levels or [0.2, 1.4, 0.6, 1.0, 0.3][:count]
    starts = PLATEAU * np.arange(count) + EDGE * np.arange(count)
    ends = starts + PLATEAU

    generator = np.random.default_rng(7)
    pieces = [np.concatenate([starts, ends])]
    for start in starts:
        pieces.append(start + PLATEAU * generator.random(400) ** 3)
        pieces.append(start + PLATEAU / 2 + PLATEAU / 2 * generator.random(400) ** 3)
    time = np.unique(np.round(np.concatenate(pieces), 12))

    src = np.interp(time, np.ravel([starts, ends], "F"), np.repeat(levels, 2))
    idd = np.zeros_like(time)
    for start, end, current in zip(starts, ends, currents):
        inside = (time >= start) & (time <= end)
        since = time[inside] - start
        idd[inside] = current + DRIFT * since + 1e-3 * np.exp(-since / 0.2e-6)
    expected = [current + DRIFT * 0.75 * PLATEAU for current in currents]
    return {"time": time, "src": src, "idd": idd}, expected


@pytest.mark.parametrize("currents", [
    [120e-6, 80e-6, 95e-6],
    [80e-6, 95e-6, 120e-6],
    [80e-6, 120e-6, 95e-6],
])
def test_largest_plateau(tmp_path, currents):
    wave, expected = bench(currents)
    write(tmp_path / "supply.dat", wave)
    assert figures(tmp_path)["idd_ua"] == pytest.approx(max(expected) * 1e6, rel=1e-5)
    assert max(expected) * 1e6 == pytest.approx(135.0)


def test_irregular_samples_are_time_weighted(tmp_path):
    wave, expected = bench([30e-6])
    write(tmp_path / "supply.dat", wave)
    late = wave["time"] >= PLATEAU / 2
    assert abs(np.mean(wave["idd"][late]) * 1e6 - 45.0) > 1.0
    assert figures(tmp_path)["idd_ua"] == pytest.approx(45.0, rel=1e-5)


def test_supply_sinking_current_is_refused(tmp_path):
    wave, expected = bench([120e-6, 80e-6])
    wave["idd"] = -wave["idd"]
    write(tmp_path / "supply.dat", wave)
    with pytest.raises(MeasureError, match="no plateau draws current"):
        figures(tmp_path)


def test_step_at_time_zero(tmp_path):
    wave, expected = bench([120e-6, 80e-6])
    wave["src"][0] = 0.0
    write(tmp_path / "supply.dat", wave)
    with pytest.raises(MeasureError, match="plateau 1"):
        figures(tmp_path)


def test_command_line(tmp_path):
    wave, expected = bench([80e-6, 120e-6, 95e-6])
    write(tmp_path / "supply.dat", wave)
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "idd_ua"
    assert float(value) == pytest.approx(135.0, rel=1e-5)


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "supply.dat" in result.stderr


def test_garbled_file(tmp_path):
    wave, expected = bench([80e-6, 120e-6])
    wave["time"][5], wave["time"][6] = wave["time"][6], wave["time"][5]
    write(tmp_path / "supply.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "increasing" in result.stderr


def test_missing_column(tmp_path):
    wave, expected = bench([80e-6, 120e-6])
    wave["i(vdd)"] = wave.pop("idd")
    write(tmp_path / "supply.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "idd" in result.stderr
