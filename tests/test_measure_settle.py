import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.data import write
from measure.settle import figures

STEP = 2e-9
EDGE = 10e-9
WINDOW = 5e-6
LEAD = 1e-6


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.settle", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def bench(levels, taus):
    """src steps through levels every WINDOW, pad follows each step exponentially from its start"""
    starts = LEAD + WINDOW * np.arange(len(taus))
    time = STEP * np.arange(int(round((LEAD + WINDOW * len(taus)) / STEP)) + 1)
    src = np.interp(time, np.concatenate([[0], np.ravel([starts, starts + EDGE], "F")]),
                    np.repeat(levels, 2)[:-1])

    pad = np.full_like(time, levels[0])
    expected = []
    begin = levels[0]
    for start, target, size, tau in zip(starts, levels[1:], np.diff(levels), taus):
        after = time >= start
        pad[after] = target + (begin - target) * np.exp(-(time[after] - start) / tau)
        settled = target + (begin - target) * np.exp(-WINDOW / tau)
        expected.append(-tau * np.log(1e-3 * abs(size) / abs(target - begin) + np.exp(-WINDOW / tau)))
        begin = settled
    return {"time": time, "src": src, "pad": pad}, expected


def measure(folder, levels, taus):
    wave, expected = bench(levels, taus)
    write(folder / "settle.dat", wave)
    return figures(folder), expected


LEVELS = [0.2, 1.4, 0.2, 1.0, 0.6]


@pytest.mark.parametrize("taus, worst", [
    ([0.30e-6, 0.10e-6, 0.15e-6, 0.20e-6], 1),
    ([0.10e-6, 0.30e-6, 0.15e-6, 0.20e-6], 2),
    ([0.10e-6, 0.15e-6, 0.20e-6, 0.30e-6], 4),
    ([0.10e-6, 0.15e-6, 0.30e-6, 0.20e-6], 3),
])
def test_worst_step(tmp_path, taus, worst):
    result, expected = measure(tmp_path, LEVELS, taus)
    assert result["worst_step"] == worst
    assert result["t_settle_us"] == pytest.approx(expected[worst - 1] * 1e6, rel=1e-3)


def test_time_constant(tmp_path):
    result, expected = measure(tmp_path, [0.2, 1.4], [0.1e-6])
    assert expected[0] == pytest.approx(0.1e-6 * np.log(1000), rel=1e-4)
    assert result["t_settle_us"] == pytest.approx(0.690776, rel=1e-3)


def test_band_scales_with_step(tmp_path):
    # the small step settles to a tighter band in volts but the same fraction, so equal taus tie
    result, expected = measure(tmp_path, [0.2, 1.4, 1.3], [0.1e-6, 0.1e-6])
    assert expected[0] == pytest.approx(expected[1], rel=1e-3)
    assert result["t_settle_us"] == pytest.approx(0.690776, rel=1e-3)


def test_late_entry_is_a_miss(tmp_path, capsys):
    result, expected = measure(tmp_path, [0.2, 1.4, 0.2], [0.1e-6, 0.9e-6])
    assert expected[1] > 0.95 * WINDOW
    assert result == {"t_settle_us": pytest.approx(5.0), "worst_step": 2}
    assert "step 2" in capsys.readouterr().err


def test_entry_before_last_five_percent_counts(tmp_path, capsys):
    result, expected = measure(tmp_path, [0.2, 1.4, 0.2], [0.1e-6, 0.75e-6])
    assert 0.85 * WINDOW < expected[1] < 0.95 * WINDOW
    assert result["t_settle_us"] == pytest.approx(expected[1] * 1e6, rel=1e-3)
    assert capsys.readouterr().err == ""


def test_ringing_counts_last_entry(tmp_path):
    wave, expected = bench([0.2, 1.4], [0.1e-6])
    ring = (wave["time"] > 2e-6) & (wave["time"] < 2.1e-6)
    wave["pad"][ring] += 0.01
    write(tmp_path / "settle.dat", wave)
    assert figures(tmp_path)["t_settle_us"] == pytest.approx(1.1, rel=1e-3)


def test_command_line(tmp_path):
    wave, expected = bench(LEVELS, [0.10e-6, 0.15e-6, 0.30e-6, 0.20e-6])
    write(tmp_path / "settle.dat", wave)
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["t_settle_us"]) == pytest.approx(expected[2] * 1e6, rel=1e-3)
    assert lines["worst_step"] == "3"


def test_no_step(tmp_path):
    time = np.linspace(0, 1e-6, 100)
    write(tmp_path / "settle.dat", {"time": time, "src": np.full(100, 0.9), "pad": np.full(100, 0.9)})
    with pytest.raises(MeasureError, match="never steps"):
        figures(tmp_path)
    assert command(tmp_path).returncode != 0


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "settle.dat" in result.stderr
    assert result.stdout == ""


def test_garbled_file(tmp_path):
    (tmp_path / "settle.dat").write_text("time src pad\n0 0.2 0.2\n1e-6 0.2 x\n")
    result = command(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_column(tmp_path):
    wave, expected = bench(LEVELS, [0.1e-6] * 4)
    del wave["pad"]
    write(tmp_path / "settle.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "pad" in result.stderr
