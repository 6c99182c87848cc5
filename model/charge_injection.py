import numpy as np

from model import ModelError

STEP = 0.05e-9


def vin_after_change(time, released_old, released_new, gap, tau_in):
    """deviation of vin from the new channel's level after a channel change at t = 0

    the old switch leaves its released charge on vin, which holds it through the
    break-before-make gap; the new switch then takes its own channel charge from vin, and the
    source settles the sum away through the source and on-resistance
    """
    time = np.asarray(time, float)
    held = np.where(time < gap, released_old, 0.0)
    after = time >= gap
    held[after] = (released_old - released_new) * np.exp(-(time[after] - gap) / tau_in)
    return held


def pad_error(released_old, released_new, gap, tau_in, ugb_hz, length=2e-6):
    """peak deviation at the pad and the time after which it stays inside 10 uV, for a
    follower of one pole at its unity-gain bandwidth"""
    if tau_in <= 0 or ugb_hz <= 0 or gap < 0:
        raise ModelError("time constants, bandwidth and gap must be positive")
    time = np.arange(0, length, STEP)
    vin = vin_after_change(time, released_old, released_new, gap, tau_in)
    tau_buffer = 1 / (2 * np.pi * ugb_hz)
    pad = np.zeros_like(time)
    for k in range(1, len(time)):
        pad[k] = pad[k - 1] + STEP * (vin[k - 1] - pad[k - 1]) / tau_buffer
    outside = np.flatnonzero(np.abs(pad) > 10e-6)
    settled = time[outside[-1] + 1] if outside.size else 0.0
    if outside.size and outside[-1] == len(time) - 1:
        raise ModelError("the pad error does not decay within the window")
    return float(pad[np.argmax(np.abs(pad))]), float(settled)
