import sys

import numpy as np

from measure import MeasureError, run
from measure.data import numbered, read


def normalised_phase(path, phase):
    offset = 360 * np.round(phase[0] / 360)

    # a start near 180 deg means the deck probed +v(out)/v(vinn), and the margin would be off by 180
    if abs(phase[0] - offset) > 90:
        raise MeasureError(f"{path}: phase starts at {phase[0]:.4g} deg, "
                           "so the loop gain has the wrong sign")
    return phase - offset


# phase lag allowed at the sweep's lowest frequency, where a lone pole at 5.7 times that frequency
# leaves the reading 0.13 dB under the dc gain
LOW_LAG_DEG = 10.0


def low_gain(path, wave):
    """loop gain at the sweep's lowest frequency, which must lie well below the dominant pole"""
    lag = -normalised_phase(path, wave["tph"])[0]
    if lag > LOW_LAG_DEG:
        raise MeasureError(f"{path}: phase lags {lag:.3g} deg at {wave['frequency'][0]:.3g} Hz, "
                           "so the sweep starts above the dominant pole")
    return wave["tdb"][0]


def unity_gain(path, wave):
    """unity-gain frequency and phase there, both interpolated in log frequency"""
    frequency, gain = wave["frequency"], wave["tdb"]
    phase = normalised_phase(path, wave["tph"])
    if gain[0] < 0:
        raise MeasureError(f"{path}: loop gain starts below 0 dB")
    falls = np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0))
    if not falls.size:
        raise MeasureError(f"{path}: loop gain never falls through 0 dB")

    i = falls[0]
    fraction = gain[i] / (gain[i] - gain[i + 1])
    decade = np.log10(frequency[i]) + fraction * np.log10(frequency[i + 1] / frequency[i])
    return 10 ** decade, phase[i] + fraction * (phase[i + 1] - phase[i])


def figures(folder):
    ugbs, margins, gains = [], [], []
    for path in numbered(folder, "loop", least=2):
        wave = read(path, ["frequency", "tdb", "tph"])
        ugb, phase = unity_gain(path, wave)
        ugbs.append(ugb)
        margins.append(180 + phase)
        gains.append(low_gain(path, wave))

    return {
        "ugb_ratio": max(ugbs) / min(ugbs),
        "pm_deg": min(margins),
        "ugb_min_mhz": min(ugbs) / 1e6,
        "ugb_max_mhz": max(ugbs) / 1e6,
        "gain_db": min(gains),
    }


def main(argv=None):
    return run("loop", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
