import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.data import write
from measure.noise import figures

# seven points a decade that straddle 10 kHz rather than hit it
FREQUENCY = np.logspace(0.1, 6.1, 43)


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.noise", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def flicker(spot, frequency=FREQUENCY):
    """a 1/sqrt(f) density that is spot V/rtHz at 10 kHz, exact under log-log interpolation"""
    return {"frequency": frequency, "vn": spot * (frequency / 1e4) ** -0.5}


def save(folder, spots, **options):
    for index, spot in enumerate(spots):
        write(folder / f"noise_{index:02d}.dat", flicker(spot, **options))


@pytest.mark.parametrize("spots", [[45e-9, 30e-9, 20e-9], [30e-9, 20e-9, 45e-9], [20e-9, 45e-9, 30e-9]])
def test_largest_level(tmp_path, spots):
    save(tmp_path, spots)
    assert figures(tmp_path)["vn_nv"] == pytest.approx(45.0, rel=1e-6)


def test_log_log_interpolation(tmp_path):
    assert not np.any(np.isclose(FREQUENCY, 1e4, rtol=1e-3))
    save(tmp_path, [30e-9])
    below, above = np.searchsorted(FREQUENCY, 1e4) - 1, np.searchsorted(FREQUENCY, 1e4)
    density = flicker(30e-9)["vn"]
    linear = np.interp(1e4, FREQUENCY[[below, above]], density[[below, above]])
    assert abs(linear - 30e-9) > 0.2e-9
    assert figures(tmp_path)["vn_nv"] == pytest.approx(30.0, rel=1e-6)


def test_exactly_at_ends(tmp_path):
    save(tmp_path, [25e-9, 35e-9], frequency=np.logspace(2, 4, 9))
    assert figures(tmp_path)["vn_nv"] == pytest.approx(35.0, rel=1e-6)
    save(tmp_path, [25e-9, 35e-9], frequency=np.logspace(4, 6, 9))
    assert figures(tmp_path)["vn_nv"] == pytest.approx(35.0, rel=1e-6)


@pytest.mark.parametrize("low, high", [(1, 3.9), (4.1, 7)])
def test_spot_outside_data(tmp_path, low, high):
    save(tmp_path, [25e-9], frequency=np.logspace(low, high, 20))
    with pytest.raises(MeasureError, match="not across"):
        figures(tmp_path)


def test_density_not_positive(tmp_path):
    wave = flicker(25e-9)
    wave["vn"][-1] = 0.0
    write(tmp_path / "noise_00.dat", wave)
    with pytest.raises(MeasureError, match="not positive"):
        figures(tmp_path)


def test_command_line(tmp_path):
    save(tmp_path, [30e-9, 45e-9])
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "vn_nv"
    assert float(value) == pytest.approx(45.0, rel=1e-6)


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "noise_00.dat" in result.stderr


def test_garbled_file(tmp_path):
    save(tmp_path, [30e-9, 45e-9])
    (tmp_path / "noise_01.dat").write_text("frequency vn\n1 2e-8\n10 1e-8 junk\n")
    assert command(tmp_path).returncode != 0


def test_missing_column(tmp_path):
    write(tmp_path / "noise_00.dat", {"frequency": FREQUENCY, "onoise_spectrum": flicker(3e-8)["vn"]})
    result = command(tmp_path)
    assert result.returncode != 0
    assert "vn" in result.stderr
