import sys

import numpy as np

from measure import MeasureError, run
from measure.data import read

# least pairs of edges after en rises
LEAST_PAIRS = 4


def crossings(time, values, level):
    """[(time, +1 rising or -1 falling)] of every crossing of level, interpolated between samples"""
    above = values > level
    found = []
    for j in np.flatnonzero(above[1:] != above[:-1]) + 1:
        fraction = (level - values[j - 1]) / (values[j] - values[j - 1])
        found.append((time[j - 1] + fraction * (time[j] - time[j - 1]), 1 if above[j] else -1))
    return found


def pairs(ch_edges, chb_edges):
    """(ch edge time, chb edge time, ch direction) of each pair of opposite edges, in order"""
    if len(ch_edges) != len(chb_edges):
        raise MeasureError(f"ch has {len(ch_edges)} edges and chb {len(chb_edges)}")
    found = []
    for number, ((t_ch, d_ch), (t_chb, d_chb)) in enumerate(zip(ch_edges, chb_edges), 1):
        if d_ch != -d_chb:
            raise MeasureError(f"edge {number} of ch and of chb go the same way, "
                               f"at {t_ch * 1e9:.6g} and {t_chb * 1e9:.6g} ns")
        found.append((t_ch, t_chb, d_ch))
    for number in range(1, len(found)):
        if found[number][2] == found[number - 1][2]:
            raise MeasureError(f"ch rises or falls twice running at {found[number][0] * 1e9:.6g} ns")
    return found


def worst(values):
    """the value of largest magnitude, with its sign"""
    return max(values, key=abs)


def figures(folder):
    wave = read(folder / "divider_skew.dat", ["time", "vdd", "clk", "en", "ch", "chb"])
    time = wave["time"]
    level = 0.5 * float(np.mean(wave["vdd"]))

    # edges after en rises
    en_edges = [t for t, direction in crossings(time, wave["en"], level) if direction > 0]
    if not en_edges:
        raise MeasureError("en never rises, so the divider never runs")
    start = en_edges[0]

    def after(values):
        return [(t, d) for t, d in crossings(time, values, level) if t > start]

    clk = [t for t, d in after(wave["clk"]) if d > 0]
    found = pairs(after(wave["ch"]), after(wave["chb"]))
    if len(found) < 2 * LEAST_PAIRS:
        raise MeasureError(f"{len(found)} edges of ch after en rose, at least {2 * LEAST_PAIRS} needed")
    if found[0][2] < 0:
        raise MeasureError("ch falls first after en rose, so the divider left reset wrongly")

    # positive when chb follows ch
    rising = [t_chb - t_ch for t_ch, t_chb, direction in found if direction > 0]
    falling = [t_chb - t_ch for t_ch, t_chb, direction in found if direction < 0]

    # whole periods of ch
    rises = [t_ch for t_ch, _, direction in found if direction > 0]
    falls = [t_ch for t_ch, _, direction in found if direction < 0]
    periods = np.diff(rises)
    high = [fall - rise for rise, fall in zip(rises, falls)]
    if len(clk) < 2:
        raise MeasureError("fewer than two rising clock edges after en rose")
    clock_period = float(np.mean(np.diff(clk)))

    return {
        "skew_ch_rise_ps": worst(rising) * 1e12,
        "skew_ch_fall_ps": worst(falling) * 1e12,
        "skew_ps": max(abs(value) for value in rising + falling) * 1e12,
        "f_ch_mhz": 1e-6 / float(np.mean(periods)),
        "clock_ratio": float(np.mean(periods)) / clock_period,
        "duty_pct": 100 * float(np.mean(high)) / float(np.mean(periods)),
    }


def main(argv=None):
    return run("phases", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
