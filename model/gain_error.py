import numpy as np

from model import ModelError

SPAN = (0.2, 1.4)


def slope_error(levels, out):
    """deviation of the least-squares slope of out against levels from unity, as a fraction"""
    levels, out = np.asarray(levels, float), np.asarray(out, float)
    if len(levels) < 3 or len(levels) != len(out):
        raise ModelError("a slope needs three or more levels, one output each")
    return float(np.polyfit(levels, out, 1)[0] - 1)


def finite_gain(levels, loop_gain):
    """output of the follower with loop gain a0 at each level and no offset"""
    levels, loop_gain = np.asarray(levels, float), np.asarray(loop_gain, float)
    if np.any(loop_gain <= 0):
        raise ModelError("loop gain must be positive")
    return levels * loop_gain / (1 + loop_gain)


def step_tilt(step, fraction, span=SPAN[1] - SPAN[0]):
    """slope change that an offset step of size step, at fraction of the span, gives a
    least-squares line over a uniform sweep: 6 step fraction (1 - fraction) / span"""
    if not 0 <= fraction <= 1:
        raise ModelError(f"handover at {fraction:g} of the span")
    return 6 * step * fraction * (1 - fraction) / span


def gain_error_pct(levels, loop_gain, offset):
    """magnitude of the slope error from finite loop gain plus the systematic offset at each
    level, in percent"""
    out = finite_gain(levels, loop_gain) + np.asarray(offset, float)
    return 100 * abs(slope_error(levels, out))
