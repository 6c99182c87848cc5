import numpy as np

from model import ModelError

SPOT = 10e3
BAND = (10.0, 1e6)


def density_at(frequency, density, target=SPOT):
    """input-referred density at target, interpolated in log-log"""
    frequency, density = np.asarray(frequency), np.asarray(density)
    if not frequency[0] <= target <= frequency[-1]:
        raise ModelError(f"{target:g} Hz lies outside the spectrum")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("noise density must be positive and finite")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(density))))


def integrated(frequency, density, band=BAND):
    """rms input noise over band, integrating the power density with the trapezoid rule on a
    fine log grid"""
    low, high = band
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ModelError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    power = np.array([density_at(frequency, density, f) for f in grid]) ** 2
    return float(np.sqrt(np.trapezoid(power, grid)))
