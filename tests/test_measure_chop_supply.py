import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.chop_supply import figures
from measure.data import write

VDD = 1.8
WINDOW = 8e-6
STEP = 5e-9


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.chop_supply", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def bench(currents, chop=(0, 1, 1, 1), levels=(0.3, 0.3, 0.9, 1.3)):
    """four windows, each settling onto its current after a 1 mA kick, with a 40 MHz ring's ripple
    on top while chopping"""
    time = np.round(np.arange(0, 4 * WINDOW + STEP / 2, STEP), 12)
    # each window's current starts once its pin or source edge is through, the ring a little later
    starts = np.array([0, WINDOW + 20e-9, 2 * WINDOW + 10e-9, 3 * WINDOW + 10e-9])
    index = np.searchsorted(starts, time, side="right") - 1
    since = time - starts[index]
    chopping = np.array(chop)[index]
    idd = np.array(currents)[index] + 1e-3 * np.exp(-since / 0.2e-6)
    idd += chopping * 2e-6 * np.sin(2 * np.pi * 40e6 * time)
    pin = VDD * np.interp(time, [0, WINDOW, WINDOW + 2e-9, 1], [chop[0], chop[0], chop[1], chop[1]])
    src = np.interp(time, [0, 2 * WINDOW, 2 * WINDOW + 10e-9, 3 * WINDOW, 3 * WINDOW + 10e-9, 1],
                    [levels[1], levels[1], levels[2], levels[2], levels[3], levels[3]])
    return {"time": time, "vdd": np.full_like(time, VDD), "chop": pin, "src": src, "idd": idd}


@pytest.mark.parametrize("currents, largest", [
    ([33.1e-6, 38.0e-6, 37.5e-6, 39.2e-6], 39.2),
    ([33.1e-6, 39.2e-6, 37.5e-6, 38.0e-6], 39.2),
    ([33.1e-6, 37.5e-6, 39.2e-6, 38.0e-6], 39.2),
])
def test_largest_chopped_window_and_the_chopper_share(tmp_path, currents, largest):
    write(tmp_path / "chop_supply.dat", bench(currents))
    result = figures(tmp_path)
    assert result["idd_ua"] == pytest.approx(largest, rel=1e-3)
    assert result["chop_ua"] == pytest.approx((currents[1] - currents[0]) * 1e6, rel=2e-3)
    assert result["unchopped_ua"] == pytest.approx(33.1, rel=1e-3)


def test_chop_high_from_the_start_fails(tmp_path):
    write(tmp_path / "chop_supply.dat", bench([33e-6, 38e-6, 38e-6, 38e-6], chop=(1, 1, 1, 1)))
    with pytest.raises(MeasureError, match="windows"):
        figures(tmp_path)


def test_a_probe_of_the_wrong_sign_fails(tmp_path):
    write(tmp_path / "chop_supply.dat", bench([-33e-6, -38e-6, -38e-6, -38e-6]))
    with pytest.raises(MeasureError, match="no current"):
        figures(tmp_path)


def test_command_line_and_missing_input(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "chop_supply.dat" in result.stderr
    wave = bench([33.1e-6, 38.0e-6, 37.5e-6, 39.2e-6])
    del wave["chop"]
    write(tmp_path / "chop_supply.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "chop" in result.stderr
    write(tmp_path / "chop_supply.dat", bench([33.1e-6, 38.0e-6, 37.5e-6, 39.2e-6]))
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["idd_ua"]) == pytest.approx(39.2, rel=1e-3)
    assert float(lines["chop_ua"]) == pytest.approx(4.9, rel=3e-3)
