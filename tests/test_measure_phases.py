import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.data import write
from measure.phases import crossings, figures

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
CLOCK = 1 / 15e6
EDGE = 0.1e-9
EN_AT = 100e-9


def wave(ch_delay=400e-12, rise_skew=-20e-12, fall_skew=5e-12, periods=8, high_extra=0.0):
    """ch toggling on each rising clock edge after en rose, chb its complement with the given skews"""
    time = np.linspace(0, EN_AT + (periods + 1) * CLOCK, 20001)
    clock_rises = [CLOCK / 2 + k * CLOCK for k in range(periods + 2)]
    clock_edges = sorted(clock_rises + [at + CLOCK / 2 for at in clock_rises])
    after = [at for at in clock_rises if at > EN_AT][:periods]
    ch_edges, chb_edges = [], []
    for number, at in enumerate(after):
        rising = number % 2 == 0
        t_ch = at + ch_delay + (0 if rising else high_extra)
        ch_edges.append(t_ch)
        chb_edges.append(t_ch + (rise_skew if rising else fall_skew))
    return {
        "time": time,
        "vdd": np.full_like(time, VDD),
        "clk": ramps(time, clock_edges, 0),
        "en": ramps(time, [EN_AT], 0),
        "ch": ramps(time, ch_edges, 0),
        "chb": ramps(time, chb_edges, 1),
    }


def ramps(time, edges, first):
    """0 or 1 times VDD, changing at each edge through a linear ramp of EDGE centred on it"""
    level = np.full_like(time, float(first))
    for number, at in enumerate(edges):
        start = first if number % 2 == 0 else 1 - first
        ramp = np.clip((time - at) / EDGE + 0.5, 0, 1)
        inside = time >= at - EDGE / 2
        level[inside] = start + (1 - 2 * start) * ramp[inside]
    return level * VDD


def test_crossings_interpolate_and_tell_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    found = crossings(time, np.array([0.0, 1.0, 1.0, 0.0]), 0.25)
    assert found[0] == (pytest.approx(0.25), 1)
    assert found[1] == (pytest.approx(2.75), -1)


@pytest.mark.parametrize("rise_skew, fall_skew", [(-20e-12, 5e-12), (5e-12, -20e-12), (30e-12, 12e-12)])
def test_known_skews(tmp_path, rise_skew, fall_skew):
    write(tmp_path / "divider_skew.dat", wave(rise_skew=rise_skew, fall_skew=fall_skew))
    found = figures(tmp_path)
    # the linear ramps cross half the supply exactly at each edge's time
    assert found["skew_ch_rise_ps"] == pytest.approx(rise_skew * 1e12, abs=0.5)
    assert found["skew_ch_fall_ps"] == pytest.approx(fall_skew * 1e12, abs=0.5)
    assert found["skew_ps"] == pytest.approx(max(abs(rise_skew), abs(fall_skew)) * 1e12, abs=0.5)
    assert found["f_ch_mhz"] == pytest.approx(7.5, rel=1e-3)
    assert found["clock_ratio"] == pytest.approx(2, rel=1e-3)
    assert found["duty_pct"] == pytest.approx(50, abs=0.01)


def test_duty_cycle_off_half(tmp_path):
    # ch falls 3.333 ns late, a twentieth of a clock period: high for 1.05 of its 2 periods
    write(tmp_path / "divider_skew.dat", wave(high_extra=0.05 * CLOCK))
    assert figures(tmp_path)["duty_pct"] == pytest.approx(52.5, abs=0.01)


def test_chb_following_ch_fails(tmp_path):
    data = wave()
    data["chb"] = data["ch"]
    write(tmp_path / "divider_skew.dat", data)
    with pytest.raises(MeasureError, match="same way"):
        figures(tmp_path)


def test_missing_edge_fails(tmp_path):
    broken = wave()
    broken["chb"] = ramps(broken["time"], [], 1)
    write(tmp_path / "divider_skew.dat", broken)
    with pytest.raises(MeasureError, match="ch has 8 edges and chb 0"):
        figures(tmp_path)


def test_ch_falling_first_fails(tmp_path):
    data = wave()
    data["ch"], data["chb"] = VDD - data["ch"], VDD - data["chb"]
    write(tmp_path / "divider_skew.dat", data)
    with pytest.raises(MeasureError, match="falls first"):
        figures(tmp_path)


def test_en_never_rising_fails(tmp_path):
    data = wave()
    data["en"] = np.zeros_like(data["time"])
    write(tmp_path / "divider_skew.dat", data)
    with pytest.raises(MeasureError, match="en never rises"):
        figures(tmp_path)


def test_too_few_periods_fail(tmp_path):
    write(tmp_path / "divider_skew.dat", wave(periods=4))
    with pytest.raises(MeasureError, match="at least 8"):
        figures(tmp_path)


def test_missing_or_garbled_file_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "measure.phases", "--dir", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "missing" in result.stderr
    (tmp_path / "divider_skew.dat").write_text("time vdd clk en ch\n0 1.8 0 0 0\n1e-9 1.8 0 0 0\n")
    with pytest.raises(MeasureError, match="no column chb"):
        figures(tmp_path)
