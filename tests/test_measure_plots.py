import shutil
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
import pytest

from measure import MeasureError
from measure.data import write
from measure.plots import (FIGURES, LOOP_LEVELS, common_netlist, loop_gain, main, netlist,
                           noise_spectra, settle_steps, ugb_curve)

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.logspace(1, 9, 161)
DC_GAIN = 1e4

WINDOW = 3e-6
EDGE = 10e-9
TAU = 50e-9
SETTLE_LEVELS = [0.3, 1.3, 0.3, 0.7, 1.0, 1.3, 1.0, 0.7, 0.3]


def one_pole(ugb):
    pole = ugb / np.sqrt(DC_GAIN ** 2 - 1)
    gain = DC_GAIN / np.sqrt(1 + (FREQUENCY / pole) ** 2)
    return {"frequency": FREQUENCY, "tdb": 20 * np.log10(gain),
            "tph": -np.degrees(np.arctan(FREQUENCY / pole))}


def level_ugb(level):
    return 1e6 * (1 + level)


def save_loops(folder, count=len(LOOP_LEVELS)):
    folder.mkdir(parents=True)
    levels = list(LOOP_LEVELS) + [1.425, 1.45]
    for index in range(count):
        write(folder / f"loop_{index:02d}.dat", one_pole(level_ugb(levels[index])))


def save_settle(folder, levels=SETTLE_LEVELS):
    """steps one window apart through a 10 ns edge into a 50 ns first-order pad"""
    folder.mkdir(parents=True)
    time = np.arange(0, len(levels) * WINDOW, 1e-9)
    corners = [0.0]
    values = [levels[0]]
    for number, level in enumerate(levels[1:], 1):
        corners += [number * WINDOW, number * WINDOW + EDGE]
        values += [values[-1], level]
    src = np.interp(time, corners, values)

    pad = np.empty_like(src)
    pad[0] = src[0]
    decay = np.exp(-np.diff(time) / TAU)
    for n in range(1, len(time)):
        pad[n] = src[n] + (pad[n - 1] - src[n]) * decay[n - 1]
    write(folder / "settle.dat", {"time": time, "src": src, "pad": pad})


def exact_settling():
    """first-order response to a ramp of EDGE, from the ramp's start to 0.1% of the step"""
    return EDGE + TAU * np.log(TAU / EDGE * (1 - np.exp(-EDGE / TAU)) / 1e-3)


def noise(level):
    return {"frequency": np.logspace(2, 6, 81), "vn": 1e-7 * level * np.logspace(2, 6, 81) ** -0.5}


def save_noise(folder, levels=(0.3, 0.9, 1.3)):
    folder.mkdir(parents=True)
    for index, level in enumerate(levels):
        write(folder / f"noise_{index:02d}.dat", noise(level))


def save_offsets(folder):
    for fast, shift in ((0, 1.0), (1, -1.0)):
        for level in ("0.3", "0.9", "1.3"):
            for number in range(1, 31):
                run = folder / f"tt_fast_{fast}_vin_{level}_sample_{number}"
                run.mkdir(parents=True)
                (run / "run.log").write_text(f"vos_mv = {shift + 0.1 * (number - 15)}\n")
                shutil.copy(CASES / "cells_extracted.spice", run / "cells.spice")


@pytest.fixture(scope="module")
def spec(tmp_path_factory):
    root = tmp_path_factory.mktemp("spec")
    folders = []
    for fast in (0, 1):
        for corner in ("tt", "ss_cold", "ff_hot"):
            folders.append(root / "loop" / f"{corner}_cload_10p_fast_{fast}")
            save_loops(folders[-1])
        folders.append(root / "loop" / f"tt_cload_30p_fast_{fast}")
        save_loops(folders[-1])
        folders.append(root / "settle" / f"tt_fast_{fast}")
        save_settle(folders[-1])
    for corner in ("tt", "ss_cold"):
        folders.append(root / "noise" / f"{corner}_fast_1")
        save_noise(folders[-1])
    for folder in folders:
        shutil.copy(CASES / "cells_extracted.spice", folder / "cells.spice")
    save_offsets(root / "offset")
    return root


def copy(spec, tmp_path):
    shutil.copytree(spec, tmp_path / "spec")
    return tmp_path / "spec"


def test_ugb_curve(tmp_path):
    save_loops(tmp_path / "loop")
    levels, ugbs = ugb_curve(tmp_path / "loop")
    assert levels[0] == pytest.approx(0.2) and levels[-1] == pytest.approx(1.4)
    assert len(levels) == 34
    assert np.all(np.diff(levels[5:]) == pytest.approx(0.025))
    assert ugbs == pytest.approx([level_ugb(level) for level in levels], rel=2e-3)


def test_ugb_curve_short_sweep(tmp_path):
    save_loops(tmp_path / "loop", count=33)
    with pytest.raises(MeasureError, match="at least 34"):
        ugb_curve(tmp_path / "loop")


def test_ugb_curve_long_sweep(tmp_path):
    save_loops(tmp_path / "loop", count=35)
    with pytest.raises(MeasureError, match="35 loop files"):
        ugb_curve(tmp_path / "loop")


def test_loop_gain_level(tmp_path):
    save_loops(tmp_path / "loop")
    loop = loop_gain(tmp_path / "loop", 0.9)
    assert loop["ugb"] == pytest.approx(level_ugb(0.9), rel=2e-3)
    assert loop["margin_deg"] == pytest.approx(90.0, abs=0.1)
    assert loop["phase_deg"][0] == pytest.approx(-np.degrees(np.arctan(10 / (1.9e6 / DC_GAIN))), abs=1e-3)


def test_loop_gain_off_grid(tmp_path):
    save_loops(tmp_path / "loop")
    with pytest.raises(MeasureError, match="not an input level"):
        loop_gain(tmp_path / "loop", 0.91)


def test_loop_gain_wrong_sign(tmp_path):
    save_loops(tmp_path / "loop")
    wave = one_pole(level_ugb(0.9))
    write(tmp_path / "loop" / "loop_13.dat", {**wave, "tph": wave["tph"] + 180})
    with pytest.raises(MeasureError, match="wrong sign"):
        loop_gain(tmp_path / "loop", 0.9)


def test_settle_steps(tmp_path):
    save_settle(tmp_path / "settle")
    steps = settle_steps(tmp_path / "settle")
    assert steps["window"] == pytest.approx(WINDOW)
    assert steps["edges"] == pytest.approx([0, WINDOW])
    assert steps["settled"] == pytest.approx([exact_settling()] * 2, rel=0.01)
    assert steps["time"][0] == pytest.approx(-0.1 * WINDOW, abs=2e-9)
    assert steps["time"][-1] == pytest.approx(2 * WINDOW, abs=2e-9)

    middle = np.searchsorted(steps["time"], [WINDOW / 2, 3 * WINDOW / 2])
    assert steps["src"][middle] == pytest.approx([1.3, 0.3])
    assert steps["pad"][middle] == pytest.approx([1.3, 0.3], abs=1e-6)


def test_settle_steps_swapped(tmp_path):
    save_settle(tmp_path / "settle", levels=[1.3, 0.3, 1.3, 0.7, 1.0, 1.3, 1.0, 0.7, 0.3])
    with pytest.raises(MeasureError, match="step 1 runs 1.3 to 0.3 V"):
        settle_steps(tmp_path / "settle")


def test_settle_steps_cut_short(tmp_path):
    save_settle(tmp_path / "settle", levels=SETTLE_LEVELS[:5])
    with pytest.raises(MeasureError, match="4 steps, 8 expected"):
        settle_steps(tmp_path / "settle")


def test_settle_missing(tmp_path):
    with pytest.raises(MeasureError, match="settle.dat: missing"):
        settle_steps(tmp_path)


def test_noise_spectra(tmp_path):
    save_noise(tmp_path / "noise")
    spectra = noise_spectra(tmp_path / "noise")
    assert [level for level, _, _ in spectra] == [0.3, 0.9, 1.3]
    for level, frequency, density in spectra:
        assert density[frequency == 1e4] == pytest.approx(1e-9 * level)


def test_noise_spectra_missing_level(tmp_path):
    save_noise(tmp_path / "noise", levels=(0.3, 0.9))
    with pytest.raises(MeasureError, match="at least 3"):
        noise_spectra(tmp_path / "noise")


def test_noise_spectra_not_positive(tmp_path):
    save_noise(tmp_path / "noise")
    wave = noise(0.9)
    wave["vn"][10] = 0.0
    write(tmp_path / "noise" / "noise_01.dat", wave)
    with pytest.raises(MeasureError, match="not positive"):
        noise_spectra(tmp_path / "noise")


@pytest.mark.parametrize("case, kind", [("cells_extracted.spice", "extracted core"),
                                        ("cells_blocks_extracted.spice", "extracted mux, core and pad"),
                                        ("cells_schematic.spice", "schematic")])
def test_netlist(tmp_path, case, kind):
    shutil.copy(CASES / case, tmp_path / "cells.spice")
    assert netlist(tmp_path) == kind


def test_netlist_without_core(tmp_path):
    shutil.copy(CASES / "cells_no_core.spice", tmp_path / "cells.spice")
    with pytest.raises(MeasureError, match="no tap_core"):
        netlist(tmp_path)


def test_netlist_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        netlist(tmp_path)


def test_mixed_netlists(tmp_path):
    for name, case in (("a", "cells_extracted.spice"), ("b", "cells_schematic.spice")):
        (tmp_path / name).mkdir()
        shutil.copy(CASES / case, tmp_path / name / "cells.spice")
    with pytest.raises(MeasureError, match="mix netlists"):
        common_netlist([tmp_path / "a", tmp_path / "b"])


def test_captions(spec):
    for name, load, draw in FIGURES:
        figure = draw(load(spec), "test run")
        texts = [text.get_text() for text in figure.texts]
        plt.close(figure)
        assert any(text.startswith("extracted core, ") and text.endswith(", test run") for text in texts), name


def test_every_figure(spec, tmp_path):
    assert main([str(spec), "--out", str(tmp_path / "plots")]) == 0
    for name, _, _ in FIGURES:
        data = (tmp_path / "plots" / name).read_bytes()
        assert data.startswith(b"\x89PNG")
        assert 5_000 < len(data) < 80_000, name


def test_missing_spec(tmp_path, capsys):
    assert main([str(tmp_path / "none"), "--out", str(tmp_path / "plots")]) == 1
    assert "none: missing" in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


@pytest.mark.parametrize("part", ["loop/ff_hot_cload_10p_fast_0/loop_30.dat", "settle/tt_fast_0/settle.dat",
                                  "noise/ss_cold_fast_1/noise_02.dat", "offset/tt_fast_1_vin_1.3_sample_17/run.log",
                                  "loop/tt_cload_30p_fast_1/cells.spice"])
def test_missing_part(spec, tmp_path, capsys, part):
    spec = copy(spec, tmp_path)
    (spec / part).unlink()
    assert main([str(spec), "--out", str(tmp_path / "plots")]) == 1
    assert Path(part).parent.name in capsys.readouterr().err
    assert not (tmp_path / "plots").exists()


def test_garbled_part(spec, tmp_path, capsys):
    spec = copy(spec, tmp_path)
    (spec / "noise/tt_fast_1/noise_01.dat").write_text("frequency vn\n100 3e-7\n1000 1e-7 junk\n")
    assert main([str(spec), "--out", str(tmp_path / "plots")]) == 1
    assert "noise_01.dat" in capsys.readouterr().err


def test_schematic_and_extracted_mixed(spec, tmp_path, capsys):
    spec = copy(spec, tmp_path)
    shutil.copy(CASES / "cells_schematic.spice", spec / "loop/ss_cold_cload_10p_fast_1/cells.spice")
    assert main([str(spec), "--out", str(tmp_path / "plots")]) == 1
    assert "mix netlists" in capsys.readouterr().err
