import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.data import write
from measure.loop import figures

FREQUENCY = np.logspace(1, 10, 9 * 40 + 1)


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.loop", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def two_pole(dc_gain, first, second, turn=0.0):
    gain = dc_gain / ((1 + 1j * FREQUENCY / first) * (1 + 1j * FREQUENCY / second))
    phase = -np.degrees(np.arctan(FREQUENCY / first) + np.arctan(FREQUENCY / second)) + turn
    return {"frequency": FREQUENCY, "tdb": 20 * np.log10(np.abs(gain)), "tph": phase}


def exact(dc_gain, first, second):
    """unity-gain frequency by bisection in log frequency, and the phase margin there"""
    low, high = np.log10(first), 12.0
    for _ in range(200):
        middle = (low + high) / 2
        f = 10 ** middle
        if dc_gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2)) > 1:
            low = middle
        else:
            high = middle
    ugb = 10 ** low
    return ugb, 180 - np.degrees(np.arctan(ugb / first) + np.arctan(ugb / second))


def save(folder, loops):
    for index, loop in enumerate(loops):
        write(folder / f"loop_{index:02d}.dat", loop)


# about 9.7 MHz at 76 deg, 6.7 MHz at 56 deg and 11 MHz at 66 deg
LOOPS = [(1e4, 1e3, 40e6), (1e4, 0.8e3, 10e6), (1.2e4, 1e3, 25e6)]


@pytest.mark.parametrize("order", [[0, 1, 2], [1, 2, 0], [0, 2, 1]])
def test_figures(tmp_path, order):
    chosen = [LOOPS[i] for i in order]
    save(tmp_path, [two_pole(*loop) for loop in chosen])
    answers = [exact(*loop) for loop in chosen]
    ugbs = [ugb for ugb, margin in answers]
    result = figures(tmp_path)

    assert result["pm_deg"] == pytest.approx(min(margin for ugb, margin in answers), abs=0.05)
    assert result["ugb_min_mhz"] == pytest.approx(min(ugbs) / 1e6, rel=2e-3)
    assert result["ugb_max_mhz"] == pytest.approx(max(ugbs) / 1e6, rel=2e-3)
    assert result["ugb_ratio"] == pytest.approx(max(ugbs) / min(ugbs), rel=2e-3)
    assert result["gain_db"] == pytest.approx(20 * np.log10(min(loop[0] for loop in chosen)), abs=0.01)


def test_known_answer(tmp_path):
    save(tmp_path, [two_pole(1e4, 1e3, 40e6), two_pole(1e4, 1e3, 10e6)])
    ugb, margin = exact(1e4, 1e3, 10e6)
    assert 50 < margin < 54 and 7e6 < ugb < 8e6
    result = figures(tmp_path)
    assert result["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert result["ugb_min_mhz"] == pytest.approx(ugb / 1e6, rel=2e-3)


@pytest.mark.parametrize("gains", [(2e4, 1e4), (1e4, 2e4)])
def test_least_gain_at_low_frequency(tmp_path, gains):
    save(tmp_path, [two_pole(gain, 1e3, 40e6) for gain in gains])
    assert figures(tmp_path)["gain_db"] == pytest.approx(80.0, abs=0.01)


def test_gain_is_read_below_the_dominant_pole(tmp_path):
    # a first pole at 100 Hz lags 5.7 deg at 10 Hz, a pole at 30 Hz lags 18 deg
    save(tmp_path, [two_pole(1e4, 100, 40e6), two_pole(1e4, 1e3, 40e6)])
    assert figures(tmp_path)["gain_db"] == pytest.approx(80 - 10 * np.log10(1.01), abs=0.01)
    save(tmp_path, [two_pole(1e4, 30, 40e6), two_pole(1e4, 1e3, 40e6)])
    with pytest.raises(MeasureError, match="above the dominant pole"):
        figures(tmp_path)


@pytest.mark.parametrize("turn", [360.0, -360.0, 720.0])
def test_phase_offset_by_turns(tmp_path, turn):
    save(tmp_path, [two_pole(*LOOPS[0], turn=turn), two_pole(*LOOPS[1])])
    assert figures(tmp_path)["pm_deg"] == pytest.approx(exact(*LOOPS[1])[1], abs=0.05)


@pytest.mark.parametrize("turn", [180.0, -180.0, 540.0])
def test_wrong_sign_convention(tmp_path, turn):
    save(tmp_path, [two_pole(*LOOPS[0]), two_pole(*LOOPS[1], turn=turn)])
    with pytest.raises(MeasureError, match="wrong sign"):
        figures(tmp_path)


def test_first_fall_through_zero(tmp_path):
    loop = two_pole(*LOOPS[0])
    loop["tdb"] = np.where((FREQUENCY > 1e9) & (FREQUENCY < 2e9), 3.0, loop["tdb"])
    save(tmp_path, [loop, two_pole(*LOOPS[0])])
    assert figures(tmp_path)["ugb_ratio"] == pytest.approx(1.0, rel=1e-9)


def test_starts_below_zero_db(tmp_path):
    save(tmp_path, [two_pole(*LOOPS[0]), two_pole(0.5, 1e3, 1e6)])
    with pytest.raises(MeasureError, match="below 0 dB"):
        figures(tmp_path)


def test_never_crosses(tmp_path):
    save(tmp_path, [two_pole(*LOOPS[0]), two_pole(1e9, 1e3, 1e9)])
    with pytest.raises(MeasureError, match="never falls"):
        figures(tmp_path)


def test_one_file_is_not_enough(tmp_path):
    save(tmp_path, [two_pole(*LOOPS[0])])
    with pytest.raises(MeasureError, match="at least 2"):
        figures(tmp_path)


def test_gap_ends_the_set(tmp_path):
    save(tmp_path, [two_pole(*loop) for loop in LOOPS])
    (tmp_path / "loop_01.dat").rename(tmp_path / "loop_05.dat")
    result = command(tmp_path)
    assert result.returncode != 0
    assert "loop_05.dat ignored" in result.stderr


def test_command_line(tmp_path):
    save(tmp_path, [two_pole(*loop) for loop in LOOPS])
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["ugb_ratio", "pm_deg", "ugb_min_mhz", "ugb_max_mhz", "gain_db"]
    assert float(lines["pm_deg"]) == pytest.approx(exact(*LOOPS[1])[1], abs=0.05)


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "loop_00.dat" in result.stderr


def test_garbled_file(tmp_path):
    save(tmp_path, [two_pole(*loop) for loop in LOOPS])
    with open(tmp_path / "loop_02.dat", "a") as file:
        file.write("1e11 -80 nan\n")
    assert command(tmp_path).returncode != 0


def test_missing_column(tmp_path):
    loops = [two_pole(*loop) for loop in LOOPS]
    del loops[1]["tph"]
    save(tmp_path, loops)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "tph" in result.stderr
