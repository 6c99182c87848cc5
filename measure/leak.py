import sys

from measure import MeasureError, run
from measure.data import numbered, read

NODES = ["i0", "i1", "i2", "i3"]


def largest_current(path):
    wave = read(path, NODES, points=1)
    rows = len(wave["i0"])
    if rows != 1:
        raise MeasureError(f"{path}: {rows} rows, an operating point has one")
    return max(abs(wave[node][0]) for node in NODES)


def figures(folder):
    currents = [largest_current(path) for path in numbered(folder, "leak")]
    return {"ileak_na": max(currents) * 1e9}


def main(argv=None):
    return run("leak", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
