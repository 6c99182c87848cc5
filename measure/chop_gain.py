import sys

import numpy as np

from measure import MeasureError, run
from measure.chop import period_mean
from measure.data import numbered, read

# the deck's levels: 0.2 to 1.4 V, 0.1 V apart
LEVELS = np.round(0.2 + 0.1 * np.arange(13), 9)
# the source is a dc level; one that moves, or sits off its level, is not this bench's run
LEVEL_TOLERANCE = 1e-6


def level_offset(path):
    """(level, offset): the source, and the pad's mean over the last whole chopper periods less
    the source"""
    wave = read(path, ["time", "vdd", "xdut.ch", "src", "pad"])
    time, src = wave["time"], wave["src"]
    if np.ptp(src) > LEVEL_TOLERANCE:
        raise MeasureError(f"{path.name}: the source moves by {np.ptp(src) * 1e3:.4g} mV")
    offset = period_mean(time, wave["pad"] - src, wave["xdut.ch"], wave["vdd"][-1] / 2, time[-1])
    return src[-1], offset


def figures(folder):
    paths = numbered(folder, "chop_gain", least=len(LEVELS))
    if len(paths) != len(LEVELS):
        raise MeasureError(f"{len(paths)} level files, {len(LEVELS)} expected")
    levels, offsets = np.array([level_offset(path) for path in paths]).T
    order = np.argsort(levels)
    levels, offsets = levels[order], offsets[order]
    if np.abs(levels - LEVELS).max() > LEVEL_TOLERANCE:
        raise MeasureError("levels " + ", ".join(f"{v:.6g}" for v in levels) + " V, not 0.2 to 1.4 V by 0.1 V")

    # the best-fit slope of the period mean against the source is 1 plus that of the offset
    slope = 1 + np.polyfit(levels, offsets, 1)[0]
    return {
        "error_pct": 100 * abs(slope - 1),
        "slope": slope,
        "offset_least_mv": offsets.min() * 1e3,
        "offset_most_mv": offsets.max() * 1e3,
    }


def main(argv=None):
    return run("chop_gain", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
