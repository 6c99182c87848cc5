import sys

import numpy as np

from measure import MeasureError, run, warn
from measure.data import read
from measure.wave import edges, last_entry

BAND = 1e-3
LATE = 0.95


def find_steps(wave):
    """(start, end, size) of every step, start and end as sample indices"""
    src = wave["src"]
    runs = edges(src)
    if not runs:
        raise MeasureError("src never steps")
    starts = [first for first, last in runs]
    ends = starts[1:] + [len(src) - 1]
    sizes = [src[last] - src[first] for first, last in runs]
    return list(zip(starts, ends, sizes))


def settling_time(wave, number, step):
    time, pad = wave["time"], wave["pad"]
    start, end, size = step
    length = time[end] - time[start]
    settling = last_entry(time, pad - pad[end], BAND * abs(size), time[start], time[end])

    # an entry this close to the next step is no proof of settling, so the whole window is charged
    if settling >= LATE * length:
        warn(f"step {number} at {time[start] * 1e6:.6g} us has not settled "
             f"within its {length * 1e6:.6g} us window")
        return length
    return settling


def figures(folder):
    wave = read(folder / "settle.dat", ["time", "src", "pad"])
    times = [settling_time(wave, number, step) for number, step in enumerate(find_steps(wave), 1)]
    worst = int(np.argmax(times))
    return {"t_settle_us": times[worst] * 1e6, "worst_step": worst + 1}


def main(argv=None):
    return run("settle", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
