import sys

import numpy as np

from measure import MeasureError, run
from measure.data import read
from measure.phases import crossings
from measure.wave import window

NETS = ("on0", "on1", "on2", "on3", "run", "boost", "ch", "chb")

# window around each edge's crossing of half the supply. the buffer's edge is over within 1 ns,
# and later current is the slow settling of the nodes behind the gates, which no longer loads it
BEFORE = 5e-9
AFTER = 20e-9

# least share of the supply that counts as a full swing
FULL = 0.9


def charge(time, current, start, end):
    """the integral of current from start to end, trapezoidal, ends interpolated"""
    times, samples = window(time, current, start, end)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2)


def edge_loads(time, volts, current, supply, name="net"):
    """{'rise': farads, 'fall': farads} of the net's one rising and one falling edge"""
    edges = crossings(time, volts, supply / 2)
    loads = {}
    for direction, label in ((1, "rise"), (-1, "fall")):
        found = [t for t, d in edges if d == direction]
        if len(found) != 1:
            raise MeasureError(f"{name} has {len(found)} {label} edges, one expected")
        start, end = found[0] - BEFORE, found[0] + AFTER
        if start < time[0] or end > time[-1]:
            raise MeasureError(f"{name}: the {label} edge at {found[0] * 1e9:.6g} ns has no whole window")
        swing = float(np.interp(end, time, volts) - np.interp(start, time, volts))
        if abs(swing) < FULL * supply:
            raise MeasureError(f"{name}: the {label} edge swings {swing:.4g} V of {supply:.4g} V")
        farads = charge(time, current, start, end) / swing
        if farads <= 0:
            raise MeasureError(f"{name}: the {label} edge takes {farads * 1e15:.4g} fF, "
                               "so the current runs the wrong way")
        loads[label] = farads
    return loads


def figures(folder):
    columns = ["time", "vdd"] + [column for net in NETS for column in (net, f"i_{net}")]
    wave = read(folder / "control_loads.dat", columns)
    supply = float(np.mean(wave["vdd"]))
    if supply <= 0:
        raise MeasureError(f"the supply is {supply:.4g} V")

    results = {}
    for net in NETS:
        loads = edge_loads(wave["time"], wave[net], wave[f"i_{net}"], supply, net)
        results[f"{net}_rise_ff"] = loads["rise"] * 1e15
        results[f"{net}_fall_ff"] = loads["fall"] * 1e15
        results[f"{net}_ff"] = max(loads.values()) * 1e15
    return results


def main(argv=None):
    return run("control_loads", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
