import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.data import write
from measure.func import figures

STEP = 20e-9
EDGE = 100e-9
END = 175e-6
TAU = 0.5e-6
LEVELS = [0.3, 0.6, 0.9, 1.2]
PHASE_PERIOD = 2e-6

# (start, pd, sel, fast, pad error, chop) of every window, chop low where it is left out
SCHEDULE = [
    (0.0, 0, 3, 0, 0.0),
    (15e-6, 0, 0, 0, 0.6e-3),
    (35e-6, 0, 1, 0, -1.1e-3),
    (55e-6, 0, 2, 1, 0.9e-3),
    (75e-6, 0, 3, 1, -0.4e-3),
    (95e-6, 1, 3, 1, 0.0),
    (115e-6, 0, 2, 0, 1.3e-3, 1),
    (135e-6, 0, 1, 0, -0.7e-3),
    (155e-6, 0, 0, 0, 0.2e-3),
]


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.func", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def pin(time, vdd, starts, levels, edge=EDGE):
    """logic levels times vdd, with a linear edge from each window start"""
    corners = np.ravel([starts[1:], np.array(starts[1:]) + edge], "F")
    return vdd * np.interp(time, np.concatenate([[0.0], corners]), np.repeat(levels, 2)[:-1])


def chop_of(row):
    return row[5] if len(row) > 5 else 0


def bench(schedule=SCHEDULE, channel=lambda sel: sel, ripple_v=0.0, edge=EDGE, time=None):
    """pad follows the channel a few samples after every pin edge starts, off by each window's error;
    in a chopped window ch runs and the pad swings by ripple_v either way with it"""
    if time is None:
        time = np.round(STEP * np.arange(int(round(END / STEP)) + 1), 12)
    vdd = 1.8 * np.clip(time / 5e-6, 0, 1)
    starts = [row[0] for row in schedule]
    wave = {"time": time, "vdd": vdd}
    wave["pd"] = pin(time, vdd, starts, [row[1] for row in schedule], edge)
    wave["sel0"] = pin(time, vdd, starts, [row[2] & 1 for row in schedule], edge)
    wave["sel1"] = pin(time, vdd, starts, [row[2] >> 1 for row in schedule], edge)
    wave["fast"] = pin(time, vdd, starts, [row[3] for row in schedule], edge)
    wave["chop"] = pin(time, vdd, starts, [chop_of(row) for row in schedule], edge)
    phase = (time % PHASE_PERIOD) < PHASE_PERIOD / 2
    running = np.zeros_like(time, dtype=bool)

    ripple = 0.01 * np.sin(2 * np.pi * time / 50e-6)
    inputs = [level + ripple * (k + 1) for k, level in enumerate(LEVELS)]
    pad = np.zeros_like(time)
    before = 0.0
    for index, (start, pd, sel, fast, error, *_) in enumerate(schedule):
        stop = schedule[index + 1][0] if index + 1 < len(schedule) else np.inf
        inside = (time > start) & (time <= stop) if index else time <= stop
        target = 0.0 if pd else inputs[channel(sel)][inside] + error
        pad[inside] = target + (before - target) * np.exp(-(time[inside] - start) / TAU)
        before = pad[inside][-1]
        if chop_of(schedule[index]) and not fast and not pd:
            running |= inside
            pad[inside] += np.where(phase[inside], ripple_v, -ripple_v)
    wave["pad"] = pad
    wave["xdut.ch"] = np.where(running & phase, vdd, 0.0)
    wave.update({f"in{k}": inputs[k] for k in range(4)})
    return wave


def measure(folder, schedule=SCHEDULE, **options):
    write(folder / "func.dat", bench(schedule, **options))
    return figures(folder)


def with_errors(errors):
    return [row[:4] + (error,) + row[5:] for row, error in zip(SCHEDULE, errors)]


@pytest.mark.parametrize("errors, worst, at", [
    ([0, 0.6e-3, -1.1e-3, 0.9e-3, -0.4e-3, 0, 1.3e-3, -0.7e-3, 0.2e-3], 1.3, 135.0),
    ([0, -2.1e-3, -1.1e-3, 0.9e-3, -0.4e-3, 0, 1.3e-3, -0.7e-3, 0.2e-3], 2.1, 35.0),
    ([0, 0.6e-3, -1.1e-3, 0.9e-3, -0.4e-3, 0, 1.3e-3, -0.7e-3, 1.8e-3], 1.8, 175.0),
    ([0, 0.6e-3, -1.1e-3, 0.9e-3, -2.4e-3, 0, 1.3e-3, -0.7e-3, 1.8e-3], 2.4, 95.0),
])
def test_worst_window(tmp_path, errors, worst, at):
    result = measure(tmp_path, with_errors(errors))
    assert result["error_mv"] == pytest.approx(worst, rel=1e-3)
    assert result["worst_time_us"] == pytest.approx(at, abs=1e-6)


def test_pins_with_simulator_noise(tmp_path):
    # pins from a simulation wander by millivolts on their rails, which must not move the window ends
    wave = bench(with_errors([0, 0.6e-3, -1.1e-3, 0.9e-3, -0.4e-3, 0, 1.3e-3, -0.7e-3, 0.2e-3]))
    noise = np.random.default_rng(7)
    for name in ["pd", "sel0", "sel1", "fast"]:
        wave[name] = wave[name] + noise.normal(0, 2e-3, wave[name].shape)
    write(tmp_path / "func.dat", wave)
    result = figures(tmp_path)
    assert result["error_mv"] == pytest.approx(1.3, rel=1e-3)
    assert result["worst_time_us"] == pytest.approx(135.0, abs=1e-6)


def test_select_pins_with_skew(tmp_path):
    # sel0 and sel1 change together, one a fraction of an edge late, so for a moment the pins name a
    # third channel; the window still ends before both edges and is judged against the old channel
    schedule = [(0.0, 0, 0, 1, 0.0), (25e-6, 0, 1, 1, 0.4e-3), (50e-6, 0, 2, 1, -0.3e-3), (75e-6, 0, 1, 0, 0.2e-3, 1)]
    wave = bench(schedule)
    late = np.interp(wave["time"] - 0.3 * EDGE, wave["time"], wave["sel1"])
    wave["sel1"] = late
    write(tmp_path / "func.dat", wave)
    result = figures(tmp_path)
    assert result["error_mv"] == pytest.approx(0.4, rel=1e-3)
    assert result["worst_time_us"] == pytest.approx(50.0, abs=1e-6)


def test_chopped_window_judged_on_the_period_mean(tmp_path):
    # 3 mV of ripple would read as the worst error at the window's last sample
    schedule = list(SCHEDULE)
    schedule[6] = (115e-6, 0, 2, 0, 0.5e-3, 1)
    write(tmp_path / "func.dat", bench(schedule, ripple_v=3e-3))
    result = figures(tmp_path)
    assert result["error_mv"] == pytest.approx(1.1, rel=1e-3)
    assert result["worst_time_us"] == pytest.approx(55.0, abs=1e-6)


def test_chopped_window_error_is_seen(tmp_path):
    schedule = list(SCHEDULE)
    schedule[6] = (115e-6, 0, 2, 0, -2.6e-3, 1)
    write(tmp_path / "func.dat", bench(schedule, ripple_v=1e-3))
    result = figures(tmp_path)
    assert result["error_mv"] == pytest.approx(2.6, rel=1e-3)
    assert result["worst_time_us"] == pytest.approx(135.0, abs=1e-6)


def test_chop_in_fast_mode_is_judged_at_the_sample(tmp_path):
    schedule = list(SCHEDULE)
    schedule[4] = (75e-6, 0, 3, 1, -1.7e-3, 1)
    result = measure(tmp_path, schedule)
    assert result["error_mv"] == pytest.approx(1.7, rel=1e-3)


def test_chopped_window_without_a_running_phase_fails(tmp_path):
    schedule = list(SCHEDULE)
    schedule[6] = (115e-6, 0, 2, 0, 0.5e-3, 1)
    wave = bench(schedule, ripple_v=1e-3)
    wave["xdut.ch"] = 0 * wave["xdut.ch"]
    write(tmp_path / "func.dat", wave)
    with pytest.raises(MeasureError, match="rising clock edges"):
        figures(tmp_path)


def test_select_pins_with_sharp_edges_and_skew(tmp_path):
    # edges of a few hundred ps from kit buffers, sel1 rising 2 ns after sel0 has fallen, sampled
    # finely enough that sel1 leaves its rail after sel0 has crossed
    schedule = [(0.0, 0, 1, 0, 0.0, 1), (25e-6, 0, 2, 1, 0.4e-3), (50e-6, 0, 1, 1, -0.3e-3)]
    coarse = STEP * np.arange(int(round(END / STEP)) + 1)
    time = np.unique(np.round(np.concatenate([coarse, 25e-6 + np.arange(0, 6e-9, 0.05e-9)]), 12))
    wave = bench(schedule, edge=0.3e-9, time=time)
    wave["sel1"] = np.interp(time - 2e-9, time, wave["sel1"])
    write(tmp_path / "func.dat", wave)
    result = figures(tmp_path)
    assert result["error_mv"] == pytest.approx(0.4, rel=1e-3)
    assert result["worst_time_us"] == pytest.approx(50.0, abs=1e-3)


def test_wrong_channel(tmp_path):
    result = measure(tmp_path, channel=lambda sel: sel ^ 1)
    assert result["error_mv"] > 250


def test_select_bits_swapped(tmp_path):
    result = measure(tmp_path, channel=lambda sel: (sel & 1) << 1 | sel >> 1)
    assert result["error_mv"] == pytest.approx(300, rel=0.05)


def test_power_up_and_power_down_not_judged(tmp_path):
    wave = bench()
    assert abs(wave["pad"][0] - wave["in3"][0]) > 0.5
    assert abs(wave["pad"][int(115e-6 / STEP)] - wave["in3"][int(115e-6 / STEP)]) > 0.5
    assert measure(tmp_path)["error_mv"] == pytest.approx(1.3, rel=1e-3)


def test_fast_alone_closes_a_window(tmp_path):
    schedule = SCHEDULE[:3] + [(45e-6, 0, 1, 1, 0.1e-3)] + SCHEDULE[3:]
    schedule[2] = schedule[2][:4] + (-4.0e-3,)
    result = measure(tmp_path, schedule)
    assert result["error_mv"] == pytest.approx(4.0, rel=1e-3)
    assert result["worst_time_us"] == pytest.approx(45.0, abs=1e-6)


def test_chopped_window_alone(tmp_path):
    result = measure(tmp_path, with_errors([0, 0.6e-3, -1.1e-3, 0.9e-3, -2.4e-3, 0, -0.8e-3, -0.7e-3, 1.8e-3]))
    assert result["error_mv"] == pytest.approx(2.4, rel=1e-3)
    assert result["chop_error_mv"] == pytest.approx(0.8, rel=1e-3)


def test_no_chopped_window_fails(tmp_path):
    schedule = [row[:5] for row in SCHEDULE]
    with pytest.raises(MeasureError, match="chopping"):
        measure(tmp_path, schedule)


def test_nothing_judged(tmp_path):
    schedule = SCHEDULE[:2] + [(18e-6, 1, 0, 0, 0.0)]
    with pytest.raises(MeasureError, match="no window"):
        measure(tmp_path, schedule)


def test_command_line(tmp_path):
    write(tmp_path / "func.dat", bench())
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["error_mv"]) == pytest.approx(1.3, rel=1e-3)
    assert float(lines["worst_time_us"]) == pytest.approx(135.0, abs=1e-6)


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "func.dat" in result.stderr


def test_garbled_file(tmp_path):
    wave = bench()
    wave["pad"][100] = np.nan
    write(tmp_path / "func.dat", wave)
    assert command(tmp_path).returncode != 0


def test_missing_column(tmp_path):
    wave = bench()
    del wave["fast"]
    write(tmp_path / "func.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "fast" in result.stderr
