from dataclasses import replace

import numpy as np
import pytest
from scipy.optimize import brentq

from model import ModelError
from model.blocks import Stage
from model.loop import phase_margin

# a miller amplifier whose nulling resistor is 1/gm2, so the loop is an integrator with the
# output pole gm2 / (c2 + cpad) and nothing else near the crossover
MILLER = Stage(level=0.9, fast=1, gm1=100e-6, fold_pole=np.inf, g1=1e-9, c1=1e-15, cc=2e-12,
               rz=1e3, gm2=1e-3, g2=1e-6, c2=1e-12, rs=1.0, cpad=9e-12, vout=0.9, vdrive=1.1)


def expected(stage):
    unity = stage.gm1 / (2 * np.pi * stage.cc)
    pole = stage.gm2 / (2 * np.pi * (stage.c2 + stage.cpad))
    crossing = brentq(lambda f: unity / f / np.hypot(1, f / pole) - 1, unity / 10, unity)
    return crossing, 90 - np.degrees(np.arctan(crossing / pole))


@pytest.mark.parametrize("gm1", [50e-6, 100e-6, 200e-6])
def test_two_pole_loop_has_its_textbook_margin(gm1):
    stage = replace(MILLER, gm1=gm1)
    crossing, margin = phase_margin(stage)
    want_crossing, want_margin = expected(stage)
    assert crossing == pytest.approx(want_crossing, rel=0.03)
    assert margin == pytest.approx(want_margin, abs=1.5)


def test_a_folding_pole_costs_its_phase_at_the_crossover():
    crossing, margin = phase_margin(MILLER)
    slower = replace(MILLER, fold_pole=3 * crossing)
    assert phase_margin(slower)[1] == pytest.approx(margin - np.degrees(np.arctan(1 / 3)), abs=2)


def test_a_loop_of_the_wrong_sign_fails():
    with pytest.raises(ModelError, match="sign"):
        phase_margin(replace(MILLER, gm1=-MILLER.gm1))
