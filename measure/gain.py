import sys

import numpy as np

from measure import MeasureError, run
from measure.data import read

LOW, HIGH = 0.2, 1.4
REACH = 0.01
LEAST = 10


def fit_range(wave):
    vin, pad = wave["src"], wave["pad"]

    # printed sweep values can land a hair off the nominal ends
    chosen = (vin >= LOW - 1e-9) & (vin <= HIGH + 1e-9)
    if chosen.sum() < LEAST:
        raise MeasureError(f"{chosen.sum()} points from {LOW} to {HIGH} V, at least {LEAST} needed")
    if vin[chosen].min() > LOW + REACH or vin[chosen].max() < HIGH - REACH:
        raise MeasureError(f"sweep covers {vin[chosen].min():.4g} to {vin[chosen].max():.4g} V, "
                           f"not {LOW} to {HIGH} V")
    return vin[chosen], pad[chosen]


def figures(folder):
    wave = read(folder / "gain.dat", ["time", "src", "pad"])
    vin, pad = fit_range(wave)
    slope, offset = np.polyfit(vin, pad, 1)
    return {"error_pct": 100 * abs(slope - 1), "slope": slope}


def main(argv=None):
    return run("gain", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
