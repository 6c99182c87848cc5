import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.chop_gain import LEVELS, figures, level_deck, main, top_subcircuits
from measure.data import write

VDD = 1.8
PERIOD = 1 / 6.2e6
END = 4e-6
START = 0.3e-6


def level_wave(vin, offset, ripple=0.5e-3, step=PERIOD / 100):
    """ch from START, the pad on vin + offset with a square ripple in step with ch, after a start
    that the last whole periods leave out"""
    time = np.round(np.arange(0, END + step / 2, step), 15)
    running = time >= START
    ch = np.where(running & (((time - START) % PERIOD) < PERIOD / 2), VDD, 0.0)
    square = np.where(ch > 0, ripple / 2, -ripple / 2)
    pad = vin + offset + np.where(running, square, 3e-3)
    return {"time": time, "vdd": np.full_like(time, VDD), "xdut.ch": ch, "xdut.chb": VDD - ch,
            "src": np.full_like(time, vin), "pad": pad}


def write_levels(folder, offsets, levels=LEVELS, order=None):
    order = range(len(levels)) if order is None else order
    for index, k in enumerate(order):
        write(folder / f"chop_gain_{index:02d}.dat", level_wave(levels[k], offsets[k]))


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.chop_gain", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.mark.parametrize("pct", [0.1, -0.05])
def test_known_slope(tmp_path, pct):
    # an offset that grows by pct % of the level: a slope of 1 + pct/100
    offsets = 0.7e-3 + pct / 100 * (LEVELS - 0.8)
    write_levels(tmp_path, offsets)
    result = figures(tmp_path)
    assert result["slope"] == pytest.approx(1 + pct / 100, abs=2e-6)
    assert result["error_pct"] == pytest.approx(abs(pct), abs=2e-4)


def test_step_at_the_handover(tmp_path):
    # a step of 2.75 mV between 1.0 and 1.1 V: with k = -6 to 6 levels about 0.8 V, the slope is
    # 0.1 (1.55 * 18 + 1.2 * 18) / (0.01 * 182) = 2.7198 mV/V, a gain error of 0.27198 %
    offsets = np.where(LEVELS > 1.0, 1.2e-3, -1.55e-3)
    write_levels(tmp_path, offsets)
    result = figures(tmp_path)
    assert result["error_pct"] == pytest.approx(0.27198, abs=1e-4)
    assert result["slope"] > 1
    assert result["offset_least_mv"] == pytest.approx(-1.55, abs=1e-3)
    assert result["offset_most_mv"] == pytest.approx(1.2, abs=1e-3)


def test_files_in_any_order(tmp_path):
    # the levels are sorted before the fit, and the least and most offsets hold in either order
    offsets = 0.3e-3 + 2e-3 * (LEVELS - 0.2) ** 2
    (tmp_path / "forward").mkdir()
    (tmp_path / "reverse").mkdir()
    write_levels(tmp_path / "forward", offsets)
    write_levels(tmp_path / "reverse", offsets, order=range(len(LEVELS) - 1, -1, -1))
    forward, reverse = figures(tmp_path / "forward"), figures(tmp_path / "reverse")
    assert forward == pytest.approx(reverse)
    assert forward["offset_least_mv"] == pytest.approx(0.3, abs=1e-3)
    assert forward["offset_most_mv"] == pytest.approx(0.3 + 2 * 1.44, abs=1e-3)


def test_a_falling_offset_gives_the_same_error_as_a_rising_one(tmp_path):
    (tmp_path / "up").mkdir()
    (tmp_path / "down").mkdir()
    write_levels(tmp_path / "up", 1e-3 * (LEVELS - 0.8))
    write_levels(tmp_path / "down", -1e-3 * (LEVELS - 0.8))
    up, down = figures(tmp_path / "up"), figures(tmp_path / "down")
    assert up["error_pct"] == pytest.approx(down["error_pct"]) == pytest.approx(0.1, abs=1e-4)
    assert up["slope"] > 1 > down["slope"]


def test_missing_level_fails(tmp_path):
    write_levels(tmp_path, np.zeros(len(LEVELS)))
    (tmp_path / "chop_gain_12.dat").unlink()
    result = command(tmp_path)
    assert result.returncode != 0
    assert "chop_gain" in result.stderr


def test_wrong_levels_fail(tmp_path):
    write_levels(tmp_path, np.zeros(len(LEVELS)), levels=LEVELS + 0.05)
    with pytest.raises(MeasureError, match="not 0.2 to 1.4 V"):
        figures(tmp_path)


def moving_source(wave):
    wave["src"] = wave["src"] + 1e-3 * wave["time"] / END


def stopped_clock(wave):
    wave["xdut.ch"] = np.where(wave["time"] > 1e-6, 0.0, wave["xdut.ch"])


def phases_alike(wave):
    wave["xdut.chb"] = wave["xdut.ch"].copy()


@pytest.mark.parametrize("spoil, message", [(moving_source, "source moves"),
                                            (stopped_clock, "rising clock edges"),
                                            (phases_alike, "same state")])
def test_a_spoilt_level_fails(tmp_path, spoil, message):
    write_levels(tmp_path, np.zeros(len(LEVELS)))
    wave = level_wave(LEVELS[4], 0.0)
    spoil(wave)
    write(tmp_path / "chop_gain_04.dat", wave)
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path)


def test_garbled_value_and_missing_column_fail(tmp_path):
    write_levels(tmp_path, np.zeros(len(LEVELS)))
    wave = level_wave(LEVELS[0], 0.0)
    wave["pad"][100] = np.nan
    write(tmp_path / "chop_gain_00.dat", wave)
    assert command(tmp_path).returncode != 0
    wave = level_wave(LEVELS[0], 0.0)
    del wave["xdut.ch"]
    write(tmp_path / "chop_gain_00.dat", wave)
    result = command(tmp_path)
    assert result.returncode != 0
    assert "xdut.ch" in result.stderr


def test_command_line(tmp_path):
    write_levels(tmp_path, 0.5e-3 + 0.2e-3 * (LEVELS - 0.8))
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["error_pct"]) == pytest.approx(0.02, abs=1e-4)


HEADER = Path("/corner/header.spice")
NETLIST = Path("/corner/netlist.spice")
DEFINED = {"tap_control", "tap_osc", "tap_mux", "tap_core", "tap_pad"}


def test_a_deck_for_each_level():
    text = (ROOT / "bench" / "chop_gain.sp").read_text()
    top = top_subcircuits(DEFINED)
    decks = [level_deck(text, level, HEADER, NETLIST, top) for level in LEVELS]
    for level, deck in zip(LEVELS, decks):
        lines = deck.splitlines()
        assert lines[0].endswith(f", {level:.9g} V")
        assert f".param cload=10p vin={level:.9g}" in lines
        assert lines.index(f".include {HEADER}") < lines.index(f".include {NETLIST}")
        assert f".include {ROOT / 'bench' / 'fixture' / 'pins.spice'}" in lines
        assert ".include cir/tap_top.spice" not in deck
        assert deck.count(".subckt tap_top ") == deck.count(".subckt tap_analog ") == 1
        assert ".include tap_core.spice" not in deck and ".subckt tap_core" not in deck
    assert len(set(decks)) == len(LEVELS)


def test_a_deck_without_its_vin_line_fails():
    text = (ROOT / "bench" / "chop_gain.sp").read_text().replace(" vin=0.8", "")
    with pytest.raises(MeasureError, match="vin"):
        level_deck(text, 0.2, HEADER, NETLIST, "")


def test_a_netlist_without_a_cell_fails():
    with pytest.raises(MeasureError, match="no tap_osc"):
        top_subcircuits(DEFINED - {"tap_osc"})


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert main(["--run"]) != 0
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
