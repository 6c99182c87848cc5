import numpy as np
import pytest

from model import ModelError
from model.gain_error import finite_gain, gain_error_pct, slope_error, step_tilt

LEVELS = np.linspace(0.2, 1.4, 121)


def test_finite_loop_gain_of_1000_gives_a_tenth_of_a_percent():
    gains = np.full_like(LEVELS, 1000.0)
    assert gain_error_pct(LEVELS, gains, np.zeros_like(LEVELS)) == pytest.approx(100 / 1001, rel=1e-6)


def test_the_error_is_a_magnitude_in_both_directions():
    gains = np.full_like(LEVELS, 1e9)
    up = gain_error_pct(LEVELS, gains, 0.001 * LEVELS)
    down = gain_error_pct(LEVELS, gains, -0.001 * LEVELS)
    assert up == pytest.approx(0.1, rel=1e-4)
    assert down == pytest.approx(0.1, rel=1e-4)
    assert slope_error(LEVELS, 1.001 * LEVELS) > 0 > slope_error(LEVELS, 0.999 * LEVELS)


@pytest.mark.parametrize("fraction", [0.25, 0.6])
def test_an_offset_step_tilts_the_fit_as_the_formula_says(fraction):
    step = 1e-3
    handover = 0.2 + fraction * 1.2
    out = LEVELS + np.where(LEVELS >= handover, step, 0.0)
    expected = step_tilt(step, fraction)
    assert slope_error(LEVELS, out) == pytest.approx(expected, rel=0.03)
    assert step_tilt(-step, fraction) == -expected


def test_too_few_levels_or_a_negative_gain_fails():
    with pytest.raises(ModelError):
        slope_error([0.2, 1.4], [0.2, 1.4])
    with pytest.raises(ModelError):
        finite_gain(LEVELS, -np.ones_like(LEVELS))
    with pytest.raises(ModelError):
        step_tilt(1e-3, 1.5)
