import sys

import numpy as np

from measure import MeasureError, run
from measure.data import read
from measure.wave import average

# whole chopper periods averaged at the end of a run
PERIODS = 6
SOURCE = 10e3


def rising_edges(time, clock, level):
    """interpolated times at which clock rises through level"""
    above = clock > level
    k = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - clock[k]) / (clock[k + 1] - clock[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def whole_periods(time, clock, level, end, periods=PERIODS):
    """(start, stop) spanning the last whole clock periods that end at or before end"""
    edges = rising_edges(time, clock, level)
    edges = edges[edges <= end]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising clock edges before {end * 1e6:.6g} us, "
                           f"{periods + 1} needed for {periods} whole periods")
    span = np.diff(edges[-periods - 1:])
    if span.max() > 1.5 * span.min():
        raise MeasureError(f"clock periods from {span.min() * 1e9:.4g} to {span.max() * 1e9:.4g} ns "
                           "in the averaged stretch")
    return edges[-periods - 1], edges[-1]


def period_mean(time, values, clock, level, end, periods=PERIODS):
    start, stop = whole_periods(time, clock, level, end, periods)
    return average(time, values, start, stop)


def offset_figures(folder):
    wave = read(folder / "chop_offset.dat", ["time", "vdd", "ch", "src", "in0", "pad"])
    time = wave["time"]
    level = wave["vdd"][-1] / 2
    start, stop = whole_periods(time, wave["ch"], level, time[-1])
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20 * PERIODS:
        raise MeasureError(f"{inside.sum()} samples in {PERIODS} periods, too few to resolve the ripple")

    offset = average(time, wave["pad"] - wave["src"], start, stop)
    drawn = average(time, (wave["src"] - wave["in0"]) / SOURCE, start, stop)
    return {
        "vos_mv": offset * 1e3,
        "iin_na": abs(drawn) * 1e9,
        "ripple_mv": np.ptp(wave["pad"][inside]) * 1e3,
        "f_ch_mhz": PERIODS / (stop - start) * 1e-6,
    }


def main(argv=None):
    return run("chop_offset", offset_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
