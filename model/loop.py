import numpy as np

from model import ModelError

FREQUENCY = np.logspace(1, 9, 801)


def loop_gain(stage, frequency=FREQUENCY):
    """return ratio at vinn with vinp at ac ground, from the nodal equations

    drive:  (g1 + s c1) vd + (vd - vz)/rz = gm1(s) vinn
    zero:   (vz - vd)/rz + s cc (vz - vo) = 0
    out:    (g2 + s c2) vo + s cc (vo - vz) + (vo - vp)/rs + gm2 vd = 0
    pad:    (vp - vo)/rs + s cpad vp = 0
    """
    s = 2j * np.pi * np.asarray(frequency)
    gm1 = stage.gm1 / (1 + s / (2 * np.pi * stage.fold_pole))
    gz, gs = 1 / stage.rz, 1 / stage.rs
    gain = np.empty(s.shape, dtype=complex)
    for k, sk in enumerate(s):
        nodal = np.array([
            [stage.g1 + sk * stage.c1 + gz, -gz, 0, 0],
            [-gz, gz + sk * stage.cc, -sk * stage.cc, 0],
            [stage.gm2, -sk * stage.cc, stage.g2 + sk * (stage.c2 + stage.cc) + gs, -gs],
            [0, 0, -gs, gs + sk * stage.cpad],
        ])
        drive = np.array([gm1[k], 0, 0, 0])
        gain[k] = -np.linalg.solve(nodal, drive)[2]
    return gain


def phase_margin(stage, frequency=FREQUENCY):
    """unity-gain frequency in Hz and phase margin in degrees"""
    gain = loop_gain(stage, frequency)
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # a start near 180 deg means the loop's sign is wrong, and the margin would be off by 180
    if abs(phase[0]) > 90:
        raise ModelError(f"loop gain starts at {phase[0]:.4g} deg, so its sign is wrong")
    if magnitude[0] <= 1:
        raise ModelError(f"loop gain starts at {magnitude[0]:.3g}, below unity")
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if not falls.size:
        raise ModelError("loop gain never falls through unity")
    i = falls[0]
    fraction = np.log(magnitude[i]) / np.log(magnitude[i] / magnitude[i + 1])
    crossing = np.exp(np.log(frequency[i]) + fraction * np.log(frequency[i + 1] / frequency[i]))
    return crossing, 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
