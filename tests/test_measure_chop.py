import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.chop import PERIODS, offset_figures, period_mean, rising_edges, whole_periods
from measure.data import write

VDD = 1.8
PERIOD = 1 / 7.5e6
END = 3e-6
START = 100e-9


def clock(time, period=PERIOD, start=START):
    return np.where((time >= start) & (((time - start) % period) < period / 2), VDD, 0.0)


def run_wave(offset=0.4e-3, current=0.3e-9, ripple=1.2e-3, vin=0.9, step=PERIOD / 200):
    """ch from START, the pad settling onto vin + offset with a triangle ripple of ripple peak to peak
    in step with ch, and in0 below src by the current drawn through 10 kOhm"""
    time = np.round(np.arange(0, END + step / 2, step), 15)
    ch = clock(time)
    phase = ((time - START) % PERIOD) / PERIOD
    triangle = ripple * (np.abs(2 * phase - 1) - 0.5)
    pad = vin + offset + 5e-3 * np.exp(-time / 0.2e-6) + np.where(time >= START, triangle, 0.0)
    src = np.full_like(time, vin)
    return {"time": time, "vdd": np.full_like(time, VDD), "ch": ch, "src": src,
            "in0": src - current * 10e3, "pad": pad}


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.chop", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_rising_edges_alone():
    time = np.linspace(0, 1e-6, 10001)
    edges = rising_edges(time, clock(time, period=200e-9, start=50e-9), VDD / 2)
    assert edges == pytest.approx([50e-9, 250e-9, 450e-9, 650e-9, 850e-9], abs=0.2e-9)


def test_whole_periods_end_at_the_last_edge_before_the_end():
    time = np.linspace(0, 3e-6, 30001)
    start, stop = whole_periods(time, clock(time, period=200e-9, start=0.0), VDD / 2, 2.95e-6)
    assert stop == pytest.approx(2.8e-6, abs=0.2e-9)
    assert start == pytest.approx(2.8e-6 - PERIODS * 200e-9, abs=0.2e-9)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(MeasureError, match="rising clock edges"):
        whole_periods(time, clock(time, period=200e-9), VDD / 2, time[-1])


def test_uneven_periods_fail():
    time = np.linspace(0, 3e-6, 30001)
    ch = clock(time, period=200e-9, start=0.0)
    ch[(time > 2.3e-6) & (time < 2.6e-6)] = VDD
    with pytest.raises(MeasureError, match="periods from"):
        whole_periods(time, ch, VDD / 2, time[-1])


def test_period_mean_removes_the_ripple():
    time = np.linspace(0, 3e-6, 30001)
    ch = clock(time, period=200e-9, start=0.0)
    values = 2e-3 + np.where(ch > 0, 1e-3, -1e-3)
    assert values[-1] == pytest.approx(1e-3) or values[-1] == pytest.approx(3e-3)
    assert period_mean(time, values, ch, VDD / 2, time[-1]) == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("offset, current", [(0.4e-3, 0.3e-9), (-0.07e-3, -2.5e-9)])
def test_offset_current_and_ripple(tmp_path, offset, current):
    write(tmp_path / "chop_offset.dat", run_wave(offset=offset, current=current))
    result = offset_figures(tmp_path)
    assert result["vos_mv"] == pytest.approx(offset * 1e3, abs=5e-3)
    assert result["iin_na"] == pytest.approx(abs(current) * 1e9, rel=1e-3)
    assert result["ripple_mv"] == pytest.approx(1.2, rel=0.02)
    assert result["f_ch_mhz"] == pytest.approx(7.5, rel=1e-3)


def test_coarse_samples_fail(tmp_path):
    write(tmp_path / "chop_offset.dat", run_wave(step=PERIOD / 10))
    with pytest.raises(MeasureError, match="too few"):
        offset_figures(tmp_path)


def test_command_line(tmp_path):
    write(tmp_path / "chop_offset.dat", run_wave())
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["vos_mv"]) == pytest.approx(0.4, abs=5e-3)
    assert float(lines["iin_na"]) == pytest.approx(0.3, rel=1e-3)


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "chop_offset.dat" in result.stderr


def test_missing_column_and_garbled_value(tmp_path):
    wave = run_wave()
    del wave["ch"]
    write(tmp_path / "chop_offset.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "ch" in result.stderr
    wave = run_wave()
    wave["pad"][500] = np.nan
    write(tmp_path / "chop_offset.dat", wave)
    assert command(tmp_path).returncode != 0
