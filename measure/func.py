import sys

import numpy as np

from measure import MeasureError, run
from measure.data import read
from measure.chop import period_mean
from measure.wave import edge_start

PINS = ["pd", "sel0", "sel1", "fast", "chop"]
PHASE = "xdut.ch"
INPUTS = ["in0", "in1", "in2", "in3"]
POWER_UP = 20e-6
RAIL_BAND = 0.01
# pins driven by one source edge cross within a fraction of a nanosecond of each other
EVENT = 10e-9


def logic(wave):
    return {pin: wave[pin] > wave["vdd"] / 2 for pin in PINS}


def window_ends(wave, levels):
    """sample indices that close a window: before every pin change, and the last sample"""
    changed = np.zeros(len(wave["time"]) - 1, dtype=bool)
    for pin in PINS:
        changed |= levels[pin][1:] != levels[pin][:-1]

    ends = []
    floor = 0
    for j in np.flatnonzero(changed) + 1:
        moving = [pin for pin in PINS if levels[pin][j] != levels[pin][j - 1]]
        rails = [wave["vdd"] if levels[pin][j - 1] else 0 * wave["vdd"] for pin in moving]

        # step back to where the pin left its rail, so the judged sample sees no feedthrough of it
        start = edge_start([wave[pin] for pin in moving], rails, j, floor, RAIL_BAND * wave["vdd"][j])

        # a pin that left its rail before the previous change, or crossed within EVENT of it, belongs
        # to the same event, as two select pins do when their drivers differ by a fraction of a nanosecond
        if not ends or (start > floor and wave["time"][j] - wave["time"][floor] > EVENT):
            ends.append(start)
        floor = j
    return ends + [len(wave["time"]) - 1]


def chopping(levels, end):
    return levels["chop"][end] and not levels["fast"][end] and not levels["pd"][end]


def error_at(wave, levels, end):
    """pad against the selected node at a window's end, over whole chopper periods while chopping,
    since the pad then carries the chopper's ripple"""
    selected = int(levels["sel0"][end]) + 2 * int(levels["sel1"][end])
    error = wave["pad"] - wave[INPUTS[selected]]
    if chopping(levels, end):
        time = wave["time"]
        return abs(period_mean(time, error, wave[PHASE], wave["vdd"][end] / 2, time[end]))
    return abs(error[end])


def figures(folder):
    wave = read(folder / "func.dat", ["time", "vdd"] + PINS + [PHASE, "pad"] + INPUTS)
    levels = logic(wave)

    # a hair of slack keeps a window closing exactly at the end of power-up out of the judging
    judged = [end for end in window_ends(wave, levels)
              if not levels["pd"][end] and wave["time"][end] > POWER_UP * (1 + 1e-9)]
    if not judged:
        raise MeasureError("no window ends after power-up with pd low")

    errors = [error_at(wave, levels, end) for end in judged]
    chopped = [error for error, end in zip(errors, judged) if chopping(levels, end)]
    if not chopped:
        raise MeasureError("no window ends while chopping")
    worst = int(np.argmax(errors))
    return {"error_mv": errors[worst] * 1e3, "worst_time_us": wave["time"][judged[worst]] * 1e6,
            "chop_error_mv": max(chopped) * 1e3}


def main(argv=None):
    return run("func", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
