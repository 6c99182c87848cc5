import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.control_loads import AFTER, NETS, charge, edge_loads, figures
from measure.data import write

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
TAU = 0.2e-9  # the buffer's output resistance against the net, as an RC


def axis(edges, end):
    """a time axis with samples 1 ps before and at each edge, where the current steps, and more
    crowded at random into the 3 ns after it"""
    generator = np.random.default_rng(3)
    pieces = [np.linspace(0, end, 4001), np.array(edges), np.array(edges) - 1e-12]
    pieces += [at + 3e-9 * generator.random(300) for at in edges]
    return np.unique(np.round(np.concatenate(pieces), 12))


def net(farads_rise, farads_fall, rise_at, fall_at, end, falling_first=False, time=None):
    """a net charged and discharged through a resistor: v and the current into it, i = C dv/dt"""
    if time is None:
        time = axis([rise_at, fall_at], end)
    volts = np.full_like(time, VDD if falling_first else 0.0)
    current = np.zeros_like(time)
    edges = sorted([(rise_at, VDD, farads_rise), (fall_at, 0.0, farads_fall)])
    for at, level, farads in edges:
        after = time >= at
        start = volts[after][0] if after.any() else level
        decay = np.exp(-(time[after] - at) / TAU)
        volts[after] = level + (start - level) * decay
        current[after] = farads * (level - start) / TAU * decay
    return time, volts, current


def test_known_capacitance_both_edges():
    time, volts, current = net(30e-15, 20e-15, 100e-9, 300e-9, 500e-9)
    loads = edge_loads(time, volts, current, VDD)
    # the window ends 100 time constants after the edge, so the whole charge is in
    assert loads["rise"] == pytest.approx(30e-15, rel=2e-3)
    assert loads["fall"] == pytest.approx(20e-15, rel=2e-3)


def test_falling_edge_first():
    time, volts, current = net(25e-15, 40e-15, 300e-9, 100e-9, 500e-9, falling_first=True)
    loads = edge_loads(time, volts, current, VDD)
    assert loads["rise"] == pytest.approx(25e-15, rel=2e-3)
    assert loads["fall"] == pytest.approx(40e-15, rel=2e-3)


def test_charge_of_a_constant_current():
    time = np.linspace(0, 1e-6, 11)
    assert charge(time, np.full_like(time, 2e-6), 0.15e-6, 0.55e-6) == pytest.approx(0.8e-12)


def test_current_of_the_wrong_sign_fails():
    time, volts, current = net(30e-15, 20e-15, 100e-9, 300e-9, 500e-9)
    with pytest.raises(MeasureError, match="wrong way"):
        edge_loads(time, volts, -current, VDD)


def test_partial_swing_fails():
    time, volts, current = net(30e-15, 20e-15, 100e-9, 300e-9, 500e-9)
    with pytest.raises(MeasureError, match="swings"):
        edge_loads(time, volts * 0.5 + 0.45, current, VDD)


def test_missing_or_extra_edge_fails():
    time, volts, current = net(30e-15, 20e-15, 100e-9, 300e-9, 500e-9)
    with pytest.raises(MeasureError, match="0 fall edges"):
        edge_loads(time[time < 200e-9], volts[time < 200e-9], current[time < 200e-9], VDD)
    twice = np.concatenate([volts, volts])
    later = np.concatenate([time, time + time[-1] + 1e-9])
    with pytest.raises(MeasureError, match="2 rise edges"):
        edge_loads(later, twice, np.concatenate([current, current]), VDD)


def test_edge_without_a_whole_window_fails():
    time, volts, current = net(30e-15, 20e-15, 100e-9, 490e-9, 500e-9)
    assert time[-1] - 490e-9 < AFTER
    with pytest.raises(MeasureError, match="whole window"):
        edge_loads(time, volts, current, VDD)


# the bench's data file

def bench(folder, loads):
    """every net with its own rise and fall capacitances, 1 us apart as in the deck"""
    starts = [round(1e-6 + 2e-6 * number, 12) for number in range(len(NETS))]
    time = axis(starts + [start + 1e-6 for start in starts], 18e-6)
    data = {"time": time, "vdd": np.full_like(time, VDD)}
    for name, start in zip(NETS, starts):
        rise, fall = loads[name]
        _, data[name], data[f"i_{name}"] = net(rise, fall, start, start + 1e-6, 18e-6, time=time)
    write(folder / "control_loads.dat", data)


LOADS = {"on0": (22e-15, 21e-15), "on1": (28e-15, 29e-15), "on2": (30e-15, 32e-15),
         "on3": (27e-15, 26e-15), "run": (46e-15, 49e-15), "boost": (98e-15, 93e-15),
         "ch": (160e-15, 150e-15), "chb": (71e-15, 78e-15)}


def test_every_net_and_the_larger_edge(tmp_path):
    bench(tmp_path, LOADS)
    found = figures(tmp_path)
    for name, (rise, fall) in LOADS.items():
        # the file's samples smear each edge's step in current over 1 ps of a 200 ps edge
        assert found[f"{name}_rise_ff"] == pytest.approx(rise * 1e15, rel=1e-2)
        assert found[f"{name}_fall_ff"] == pytest.approx(fall * 1e15, rel=1e-2)
        assert found[f"{name}_ff"] == pytest.approx(max(rise, fall) * 1e15, rel=1e-2)


def test_command_prints_the_figures(tmp_path):
    bench(tmp_path, LOADS)
    result = subprocess.run([sys.executable, "-m", "measure.control_loads", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == [f"{name}_{part}" for name in NETS for part in ("rise_ff", "fall_ff", "ff")]


def test_missing_or_garbled_data_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.control_loads", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    bench(tmp_path, LOADS)
    path = tmp_path / "control_loads.dat"
    path.write_text(path.read_text().replace("i_boost", "i_boast"))
    with pytest.raises(MeasureError, match="no column i_boost"):
        figures(tmp_path)
    path.write_text("time vdd\n0 1.8\nnot numbers\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)
