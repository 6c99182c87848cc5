import numpy as np
import pytest

from model import ModelError
from model.noise import density_at, integrated

FREQUENCY = np.logspace(0, 7, 71)


def test_white_noise_integrates_to_density_times_root_bandwidth():
    density = np.full_like(FREQUENCY, 20e-9)
    assert density_at(FREQUENCY, density) == pytest.approx(20e-9, rel=1e-9)
    expected = 20e-9 * np.sqrt(1e6 - 10)
    assert integrated(FREQUENCY, density, (10, 1e6)) == pytest.approx(expected, rel=1e-3)


def test_flicker_noise_integrates_to_its_log_ratio():
    # power density k/f gives k ln(high/low)
    k = 1e-12
    density = np.sqrt(k / FREQUENCY)
    assert density_at(FREQUENCY, density, 1e4) == pytest.approx(1e-8, rel=1e-6)
    assert integrated(FREQUENCY, density, (10, 1e6)) == pytest.approx(np.sqrt(k * np.log(1e5)), rel=1e-3)


def test_a_band_outside_the_spectrum_or_a_broken_density_fails():
    density = np.full_like(FREQUENCY, 20e-9)
    with pytest.raises(ModelError):
        integrated(FREQUENCY, density, (0.1, 1e6))
    with pytest.raises(ModelError):
        density_at(FREQUENCY, density, 1e8)
    broken = density.copy()
    broken[10] = -1e-9
    with pytest.raises(ModelError):
        density_at(FREQUENCY, broken)
    broken[10] = np.nan
    with pytest.raises(ModelError):
        integrated(FREQUENCY, broken)
