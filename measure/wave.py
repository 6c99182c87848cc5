import numpy as np

def edges(values):
    """(first, last) sample of every run in which values move in one direction"""
    # moves under a millionth of the swing are rounding in the printed values, not edges
    span = np.ptp(values)
    steps = np.diff(values)
    direction = np.where(np.abs(steps) > 1e-6 * span, np.sign(steps), 0)

    runs = []
    first = None
    for i, heading in enumerate(direction):
        if first is not None and heading != direction[first]:
            runs.append((first, i))
            first = None
        if first is None and heading != 0:
            first = i
    if first is not None:
        runs.append((first, len(values) - 1))
    return runs


def window(time, values, start, end):
    """samples strictly inside (start, end) with interpolated points at both ends"""
    inside = (time > start) & (time < end)
    times = np.concatenate([[start], time[inside], [end]])
    return times, np.interp(times, time, values)


def last_entry(time, deviation, band, start, end):
    """time from start to the last entry of deviation into +-band, None if outside at end"""
    times, values = window(time, deviation, start, end)
    outside = np.abs(values) > band
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0

    k = np.flatnonzero(outside)[-1]
    level = np.copysign(band, values[k])
    crossing = times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k])
    return crossing - start


def average(time, values, start, end):
    times, samples = window(time, values, start, end)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2
    return area / (end - start)


def first_reach(time, values, level):
    """interpolated time where values first reach level from below"""
    j = np.flatnonzero(values >= level)[0]
    fraction = (level - values[j - 1]) / (values[j] - values[j - 1])
    return time[j - 1] + fraction * (time[j] - time[j - 1])


def edge_start(signals, rails, j, floor, band):
    """last sample before j at which every signal still sat within band of its rail, not before floor"""
    start = j - 1
    while start > floor and any(abs(signal[start] - rail[start]) > band for signal, rail in zip(signals, rails)):
        start -= 1
    return start
