import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# pytest puts tests/ on the path, not the repository root that holds the package
from measure import MeasureError, format_figure, run
from measure.data import numbered, read, write


def test_ngspice_transient():
    wave = read(CASES / "wrdata_tran.dat", ["time", "src", "pad"])
    assert len(wave["time"]) == 11
    assert wave["time"][1] == pytest.approx(1e-11)
    assert wave["src"][0] == 0.2


def test_ngspice_operating_point_with_scale_column():
    wave = read(CASES / "wrdata_op.dat", ["i0", "i1"], points=1)
    assert wave["i1"][0] == 0.2


def test_ngspice_dc_sweep():
    wave = read(CASES / "wrdata_dc.dat", ["v-sweep", "pad"])
    assert wave["v-sweep"][-1] == pytest.approx(0.4)


def test_complex_vector_is_ambiguous():
    with pytest.raises(MeasureError, match="appears 2 times"):
        read(CASES / "wrdata_complex.dat", ["frequency", "v(c)"])


def test_round_trip(tmp_path):
    write(tmp_path / "a.dat", {"time": [0, 1e-9, 2e-9], "pad": [0.1, -0.2, 3e-7]})
    wave = read(tmp_path / "a.dat", ["pad", "time"])
    assert list(wave) == ["pad", "time"]
    assert wave["pad"] == pytest.approx([0.1, -0.2, 3e-7])


def test_blank_lines_skipped(tmp_path):
    (tmp_path / "a.dat").write_text("time x\n\n0 1\n1 2\n\n")
    assert read(tmp_path / "a.dat", ["x"])["x"] == pytest.approx([1, 2])


def test_decreasing_sweep_accepted(tmp_path):
    (tmp_path / "a.dat").write_text("v-sweep x\n1 1\n0.5 2\n0 3\n")
    assert read(tmp_path / "a.dat", ["x"])["x"][0] == 1


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("\n  \n", "empty"),
    ("0 1\n1 2\n", "no header"),
    ("time x\n", "0 points"),
    ("time x\n0 1\n", "1 points"),
    ("time x\n0 1\n1\n", "1 values under 2 names"),
    ("time x\n0 1\n1 2 3\n", "3 values under 2 names"),
    ("time x\n0 1\n1 abc\n", "not a row of numbers"),
    ("time x\n0 1\n1 nan\n", "not finite"),
    ("time x\n0 1\n1 inf\n", "not finite"),
    ("time x\n0 1\n2 2\n1 3\n", "not strictly increasing"),
    ("time x\n0 1\n0 2\n", "not strictly increasing"),
    ("frequency x\n0 1\n1 2\n", "not positive"),
    ("v-sweep x\n0 1\n1 2\n0.5 3\n", "not monotonic"),
    ("time y\n0 1\n1 2\n", "no column x"),
])
def test_refused(tmp_path, text, reason):
    (tmp_path / "a.dat").write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read(tmp_path / "a.dat", ["time", "x"])


def test_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read(tmp_path / "a.dat", ["time"])


def test_binary_file(tmp_path):
    (tmp_path / "a.dat").write_bytes(b"\xff\xfe\x00\x81")
    with pytest.raises(MeasureError):
        read(tmp_path / "a.dat", ["time"])


def test_numbered_stops_at_gap(tmp_path, capsys):
    for index in (0, 1, 3):
        (tmp_path / f"loop_{index:02d}.dat").write_text("x\n1\n")
    assert [path.name for path in numbered(tmp_path, "loop")] == ["loop_00.dat", "loop_01.dat"]
    assert "loop_03.dat ignored" in capsys.readouterr().err
    with pytest.raises(MeasureError, match="at least 3"):
        numbered(tmp_path, "loop", least=3)


def test_numbered_needs_the_first(tmp_path):
    (tmp_path / "noise_01.dat").write_text("x\n1\n")
    with pytest.raises(MeasureError):
        numbered(tmp_path, "noise")


def test_format():
    assert format_figure(3) == "3"
    assert format_figure(np.float64(0.5)) == "0.5"
    assert float(format_figure(1.23456789012e-7)) == pytest.approx(1.23456789e-7, rel=1e-9)


def test_run_refuses_a_figure_that_is_not_finite(tmp_path, capsys):
    assert run("bench", lambda folder: {"a": 1.0, "b": float("inf")}, ["--dir", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err == "bench: b came out as inf\n"


def test_run_prints_figures(tmp_path, capsys):
    assert run("bench", lambda folder: {"a": 0.25, "b": 2}, ["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "a = 0.25\nb = 2\n"


def settle_file(folder):
    time = np.arange(0, 2e-6, 1e-9)
    src = np.where(time < 1e-6, 0.2, 1.4)
    write(folder / "settle.dat", {"time": time, "src": src, "pad": src})


def test_folder_from_environment(tmp_path):
    settle_file(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.settle"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "worst_step = 1" in result.stdout


def test_folder_defaults_to_current(tmp_path):
    settle_file(tmp_path)
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    result = subprocess.run([sys.executable, "-m", "measure.settle"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_dir_argument_wins(tmp_path):
    settle_file(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "nowhere"))
    result = subprocess.run([sys.executable, "-m", "measure.settle", "--dir", str(tmp_path)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
