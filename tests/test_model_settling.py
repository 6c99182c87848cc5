from dataclasses import replace

import numpy as np
import pytest

from model.blocks import Stage, Swing
from model.settling import step_response

# slew-limited follower: 1 uA into 1 pF is 1 V/us, and the pad follows out within 0.1 ns
STAGE = Stage(level=1.3, fast=1, gm1=100e-6, fold_pole=np.inf, g1=1e-9, c1=50e-15, cc=1e-12,
              rz=1e3, gm2=1e-3, g2=1e-6, c2=0.1e-12, rs=100.0, cpad=1e-12, vout=1.3, vdrive=1.1)
SWING = Swing(level=1.3, rise=1e-6, fall=2e-6, sink=1e-3)


def pad_at(time, pad, when):
    return float(np.interp(when, time, pad))


def test_rising_step_slews_at_the_rise_current_over_cc():
    time, source, pad = step_response(STAGE, SWING, 1e-9, 0.3, 1.3)
    assert pad_at(time, pad, 0.5e-6) == pytest.approx(0.8, abs=0.03)
    assert pad[-1] == pytest.approx(1.3, abs=1e-3)


def test_falling_step_slews_at_the_fall_current_over_cc():
    stage = replace(STAGE, level=0.3, vout=0.3)
    time, source, pad = step_response(stage, replace(SWING, level=0.3), 1e-9, 1.3, 0.3)
    assert pad_at(time, pad, 0.25e-6) == pytest.approx(0.8, abs=0.03)
    assert pad[-1] == pytest.approx(0.3, abs=1e-3)


def test_source_is_the_step_with_its_edge():
    time, source, pad = step_response(STAGE, SWING, 1e-9, 0.3, 1.3)
    assert source[0] == 0.3
    assert pad_at(time, source, 5e-9) == pytest.approx(0.8)
    assert source[-1] == 1.3


def test_a_shorted_nulling_resistor_still_settles():
    # a strap across the nulling resistor fits to the least resistance the model takes
    stage = replace(STAGE, rz=1.0)
    time, source, pad = step_response(stage, SWING, 1e-9, 0.3, 1.3)
    assert np.all(np.isfinite(pad))
    assert pad[-1] == pytest.approx(1.3, abs=1e-3)
