import sys

from measure import MeasureError, run
from measure.chop import rising_edges
from measure.data import read
from measure.wave import average


def figures(folder):
    """idd_ua: the idle current with chop high; chop_ua: what chopping adds to it"""
    wave = read(folder / "chop_supply.dat", ["time", "vdd", "chop", "idd"])
    time = wave["time"]
    rises = rising_edges(time, wave["chop"], wave["vdd"][-1] / 2)
    if len(rises) != 1:
        raise MeasureError(f"chop rises {len(rises)} times, once expected")
    if wave["chop"][0] > wave["vdd"][0] / 2 or wave["chop"][-1] < wave["vdd"][-1] / 2:
        raise MeasureError("chop is not low before its edge and high after it")
    windows = [(time[0], rises[0]), (rises[0], time[-1])]
    unchopped, chopped = [average(time, wave["idd"], (start + end) / 2, end) for start, end in windows]
    if min(unchopped, chopped) <= 0:
        raise MeasureError(f"a window draws no current ({min(unchopped, chopped) * 1e6:.6g} uA)")
    return {"idd_ua": chopped * 1e6, "chop_ua": (chopped - unchopped) * 1e6, "unchopped_ua": unchopped * 1e6}


def main(argv=None):
    return run("chop_supply", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
