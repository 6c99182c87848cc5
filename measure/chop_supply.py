import sys

import numpy as np

from measure import MeasureError, run
from measure.chop import rising_edges
from measure.data import read
from measure.wave import average, edges


def supply_windows(wave):
    """(start, end) of each window between a move of the chop pin or of the source"""
    time = wave["time"]
    moves = list(rising_edges(time, wave["chop"], wave["vdd"][-1] / 2))
    moves += [time[first] for first, _ in edges(wave["src"])]
    bounds = [time[0]] + sorted(moves) + [time[-1]]
    return list(zip(bounds[:-1], bounds[1:]))


def figures(folder):
    """idd_ua: the largest idle current with chop high; chop_ua: what chopping adds at the same input"""
    wave = read(folder / "chop_supply.dat", ["time", "vdd", "chop", "src", "idd"])
    windows = supply_windows(wave)
    if len(windows) != 4:
        raise MeasureError(f"{len(windows)} windows, 4 expected: chop low, then chop high at three inputs")
    currents = [average(wave["time"], wave["idd"], (start + end) / 2, end) for start, end in windows]
    chopping = [wave["chop"][np.searchsorted(wave["time"], (start + end) / 2)] > wave["vdd"][-1] / 2
                for start, end in windows]
    if chopping != [False, True, True, True]:
        raise MeasureError("chop is not low in the first window and high in the other three")
    if min(currents) <= 0:
        raise MeasureError(f"a window draws no current ({min(currents) * 1e6:.6g} uA)")
    return {"idd_ua": max(currents[1:]) * 1e6, "chop_ua": (currents[1] - currents[0]) * 1e6,
            "unchopped_ua": currents[0] * 1e6}


def main(argv=None):
    return run("chop_supply", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
