import sys

import numpy as np

from measure import MeasureError, run
from measure.data import read
from measure.wave import edge_start, first_reach, last_entry

RAMP_END = 0.999
BAND = 0.01
RAIL_BAND = 0.01


def ramp_end(wave):
    vdd = wave["vdd"]
    if vdd[-1] <= 0 or vdd[0] >= RAMP_END * vdd[-1]:
        raise MeasureError(f"vdd does not ramp up to its final {vdd[-1]:.4g} V")
    return first_reach(wave["time"], vdd, RAMP_END * vdd[-1])


def pd_edges(wave, ramped):
    """times at which the one rise and the one fall of pd after the ramp begin"""
    time, pd = wave["time"], wave["pd"]
    high = pd > wave["vdd"] / 2
    first = int(np.searchsorted(time, ramped))
    changes = [j for j in np.flatnonzero(high[1:] != high[:-1]) + 1 if j > first]
    if high[first] or len(changes) != 2:
        raise MeasureError(f"pd must rise once and then fall once after the ramp, "
                           f"found {len(changes)} edges")

    # the windows meet pd where its edge begins, so the pad is judged before pd can disturb it
    band = RAIL_BAND * wave["vdd"][-1]
    rise = edge_start([pd], [0 * wave["vdd"]], changes[0], first, band)
    fall = edge_start([pd], [wave["vdd"]], changes[1], changes[0], band)
    return time[rise], time[fall]


def startup_time(wave, start, end):
    settling = last_entry(wave["time"], wave["pad"] - wave["src"], BAND, start, end)
    return end - start if settling is None else settling


def figures(folder):
    wave = read(folder / "startup.dat", ["time", "vdd", "pd", "src", "pad"])
    ramped = ramp_end(wave)
    rise, fall = pd_edges(wave, ramped)

    ramp = startup_time(wave, ramped, rise)
    power_down = startup_time(wave, fall, wave["time"][-1])
    return {"t_start_us": max(ramp, power_down) * 1e6, "t_ramp_us": ramp * 1e6, "t_pd_us": power_down * 1e6}


def main(argv=None):
    return run("startup", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
