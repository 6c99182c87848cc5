import numpy as np
import pytest

from model import ModelError
from model.charge_injection import pad_error, vin_after_change


def test_vin_holds_the_step_through_the_gap_then_decays():
    time = np.array([0.0, 0.5e-9, 1e-9, 6e-9])
    vin = vin_after_change(time, -1e-3, -0.2e-3, 1e-9, 5e-9)
    assert vin[:2] == pytest.approx([-1e-3, -1e-3])
    assert vin[2] == pytest.approx(-0.8e-3)
    assert vin[3] == pytest.approx(-0.8e-3 * np.exp(-1))


def test_a_slow_buffer_sees_the_charge_area_over_its_time_constant():
    # a short pulse of area A through one pole tau_b peaks near A / tau_b
    step, tau_in, ugb = -1e-3, 2e-9, 1e6
    tau_buffer = 1 / (2 * np.pi * ugb)
    peak, settled = pad_error(step, 0.0, 0.0, tau_in, ugb, length=20e-6)
    assert peak == pytest.approx(step * tau_in / tau_buffer, rel=0.05)
    assert peak < 0


def test_equal_charges_cancel_after_the_gap_and_signs_are_kept():
    peak_cancel, _ = pad_error(-1e-3, -1e-3, 1e-9, 5e-9, 5e6)
    peak_open, _ = pad_error(-1e-3, 0.0, 1e-9, 5e-9, 5e6)
    assert abs(peak_cancel) < abs(peak_open)
    assert pad_error(1e-3, 0.0, 1e-9, 5e-9, 5e6)[0] == pytest.approx(-peak_open)


def test_bad_time_constants_fail():
    with pytest.raises(ModelError):
        pad_error(-1e-3, 0.0, 1e-9, -5e-9, 5e6)
    with pytest.raises(ModelError):
        pad_error(-1e-3, 0.0, 1e-9, 5e-9, 0.0)
