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
WINDOW = 4e-6
STEP = 2e-9


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.chop_supply", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def bench(unchopped, chopped, rises=(WINDOW,)):
    """the idle current, then the chopped one once the ring has started 20 ns after chop rises,
    with a 1 mA kick there, a slow settling and a 17 MHz ripple"""
    time = np.round(np.arange(0, 2 * WINDOW + STEP / 2, STEP), 12)
    chop = np.zeros_like(time)
    for k, edge in enumerate(rises):
        chop += (-1) ** k * VDD * np.clip((time - edge) / 2e-9, 0, 1)
    start = WINDOW + 20e-9
    since = np.maximum(time - start, 0)
    idd = np.where(time < start, unchopped, chopped + 1e-3 * np.exp(-since / 50e-9)
                   + 0.5e-6 * np.exp(-since / 0.5e-6) + 2e-6 * np.sin(2 * np.pi * 17e6 * time))
    return {"time": time, "vdd": np.full_like(time, VDD), "chop": chop, "idd": idd}


@pytest.mark.parametrize("unchopped, chopped", [(33.1e-6, 38.2e-6), (36.0e-6, 34.5e-6)])
def test_chopped_current_and_the_chopper_share(tmp_path, unchopped, chopped):
    write(tmp_path / "chop_supply.dat", bench(unchopped, chopped))
    result = figures(tmp_path)
    assert result["idd_ua"] == pytest.approx(chopped * 1e6, abs=0.02)
    assert result["unchopped_ua"] == pytest.approx(unchopped * 1e6, rel=1e-4)
    assert result["chop_ua"] == pytest.approx((chopped - unchopped) * 1e6, abs=0.02)


def test_chop_that_never_rises_or_rises_twice_fails(tmp_path):
    write(tmp_path / "chop_supply.dat", bench(33e-6, 38e-6, rises=()))
    with pytest.raises(MeasureError, match="0 times"):
        figures(tmp_path)
    write(tmp_path / "chop_supply.dat", bench(33e-6, 38e-6, rises=(WINDOW, 5e-6, 6e-6)))
    with pytest.raises(MeasureError, match="2 times"):
        figures(tmp_path)


def test_chop_falling_again_fails(tmp_path):
    write(tmp_path / "chop_supply.dat", bench(33e-6, 38e-6, rises=(WINDOW, 7e-6)))
    with pytest.raises(MeasureError, match="not low before"):
        figures(tmp_path)


def test_a_probe_of_the_wrong_sign_fails(tmp_path):
    write(tmp_path / "chop_supply.dat", bench(-33e-6, -38e-6))
    with pytest.raises(MeasureError, match="no current"):
        figures(tmp_path)


def test_command_line_and_missing_input(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "chop_supply.dat" in result.stderr
    wave = bench(33.1e-6, 38.2e-6)
    del wave["chop"]
    write(tmp_path / "chop_supply.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "chop" in result.stderr
    write(tmp_path / "chop_supply.dat", bench(33.1e-6, 38.2e-6))
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["idd_ua"]) == pytest.approx(38.2, abs=0.02)
    assert float(lines["chop_ua"]) == pytest.approx(5.1, abs=0.02)
