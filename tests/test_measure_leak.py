import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from measure import MeasureError
from measure.leak import figures

PATTERNS = [
    [1.0e-10, -2.0e-10, 3.0e-11, 0.0],
    [4.0e-10, -2.5e-9, 1.0e-9, 2.0e-10],
    [-3.0e-12, 7.0e-10, -6.0e-10, 1.2e-9],
]


def command(folder):
    return subprocess.run([sys.executable, "-m", "measure.leak", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def save(folder, patterns, header="i0 i1 i2 i3", scale=None):
    for index, currents in enumerate(patterns):
        row = ([] if scale is None else [scale]) + currents
        (folder / f"leak_{index:02d}.dat").write_text(
            header + "\n" + " ".join(f"{value: .8e}" for value in row) + "\n")


@pytest.mark.parametrize("order", [[0, 1, 2], [1, 2, 0], [2, 0, 1]])
def test_negative_current_is_largest(tmp_path, order):
    save(tmp_path, [PATTERNS[i] for i in order])
    assert figures(tmp_path)["ileak_na"] == pytest.approx(2.5, rel=1e-6)


def test_positive_current_is_largest(tmp_path):
    save(tmp_path, [PATTERNS[0], PATTERNS[2]])
    assert figures(tmp_path)["ileak_na"] == pytest.approx(1.2, rel=1e-6)


def test_single_pattern(tmp_path):
    save(tmp_path, [[1e-12, -4e-12, 2e-12, 3e-12]])
    assert figures(tmp_path)["ileak_na"] == pytest.approx(4e-3, rel=1e-6)


@pytest.mark.parametrize("header, scale", [("v-sweep i0 i1 i2 i3", 0.0), ("src i0 i1 i2 i3", 0.9)])
def test_header_with_scale(tmp_path, header, scale):
    save(tmp_path, PATTERNS, header=header, scale=scale)
    assert figures(tmp_path)["ileak_na"] == pytest.approx(2.5, rel=1e-6)


def test_columns_by_name(tmp_path):
    (tmp_path / "leak_00.dat").write_text("i3 i2 i1 i0 vdd\n1e-10 2e-10 3e-10 -4e-10 1.98\n")
    assert figures(tmp_path)["ileak_na"] == pytest.approx(0.4, rel=1e-6)


def test_more_than_one_row(tmp_path):
    (tmp_path / "leak_00.dat").write_text("i0 i1 i2 i3\n0 0 0 1e-9\n0 0 0 2e-9\n")
    with pytest.raises(MeasureError, match="2 rows"):
        figures(tmp_path)


def test_no_row(tmp_path):
    (tmp_path / "leak_00.dat").write_text("i0 i1 i2 i3\n")
    with pytest.raises(MeasureError):
        figures(tmp_path)


def test_command_line(tmp_path):
    save(tmp_path, PATTERNS)
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ileak_na = 2.5\n"


def test_missing_file(tmp_path):
    result = command(tmp_path)
    assert result.returncode != 0
    assert "leak_00.dat" in result.stderr


def test_garbled_file(tmp_path):
    save(tmp_path, PATTERNS)
    (tmp_path / "leak_01.dat").write_text("i0 i1 i2 i3\n1e-10 2e-10 3e-10\n")
    assert command(tmp_path).returncode != 0


def test_missing_column(tmp_path):
    save(tmp_path, PATTERNS)
    (tmp_path / "leak_02.dat").write_text("i0 i1 i3\n1e-10 2e-10 3e-10\n")
    result = command(tmp_path)
    assert result.returncode != 0
    assert "i2" in result.stderr
