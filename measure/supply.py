import sys

from measure import MeasureError, run
from measure.data import read
from measure.wave import average, edges


def find_plateaus(wave):
    """(start, end) times of every stretch where src holds still"""
    time = wave["time"]
    runs = edges(wave["src"])
    starts = [0] + [last for first, last in runs]
    ends = [first for first, last in runs] + [len(time) - 1]

    plateaus = []
    for number, (start, end) in enumerate(zip(starts, ends), 1):
        if end <= start:
            raise MeasureError(f"plateau {number} at {time[start] * 1e6:.6g} us has no length")
        plateaus.append((time[start], time[end]))
    return plateaus


def idle_current(wave, start, end):
    return average(wave["time"], wave["idd"], (start + end) / 2, end)


def figures(folder):
    wave = read(folder / "supply.dat", ["time", "src", "idd"])
    currents = [idle_current(wave, start, end) for start, end in find_plateaus(wave)]

    # every plateau drawing nothing or feeding the supply points at a current probe of the wrong sign
    if max(currents) <= 0:
        raise MeasureError(f"no plateau draws current (largest {max(currents) * 1e6:.6g} uA)")
    return {"idd_ua": max(currents) * 1e6}


def main(argv=None):
    return run("supply", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
