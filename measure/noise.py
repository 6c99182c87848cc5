import sys

import numpy as np

from measure import MeasureError, run
from measure.data import numbered, read

SPOT = 1e4


def spot_noise(path):
    wave = read(path, ["frequency", "vn"])
    frequency, density = wave["frequency"], wave["vn"]
    if not frequency[0] <= SPOT <= frequency[-1]:
        raise MeasureError(f"{path}: data runs {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"not across {SPOT:.4g} Hz")
    if np.any(density <= 0):
        raise MeasureError(f"{path}: noise density is not positive")
    return 10 ** np.interp(np.log10(SPOT), np.log10(frequency), np.log10(density))


def figures(folder):
    densities = [spot_noise(path) for path in numbered(folder, "noise")]
    return {"vn_nv": max(densities) * 1e9}


def main(argv=None):
    return run("noise", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
