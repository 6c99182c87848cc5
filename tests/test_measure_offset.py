import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.offset import read_offset, samples, sigma

CASES = Path(__file__).resolve().parent / "cases"
CASE = "tt_fast_0_vin_0.3"


def save(folder, values, case=CASE, numbers=None):
    for number, value in zip(numbers or range(1, len(values) + 1), values):
        run = folder / f"{case}_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(f"No. of Data Rows : 1\nvos_mv = {value}\nNote: done\n")


def test_ngspice_log():
    assert read_offset(CASES / "offset_run.log") == -0.53455


def test_garbled_number():
    with pytest.raises(MeasureError, match="not a number"):
        read_offset(CASES / "offset_garbled.log")


def test_log_without_figure():
    with pytest.raises(MeasureError, match="0 lines"):
        read_offset(CASES / "offset_truncated.log")


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_offset(tmp_path / "run.log")


def test_two_figures(tmp_path):
    (tmp_path / "run.log").write_text("vos_mv = 1.0\nvos_mv = 2.0\n")
    with pytest.raises(MeasureError, match="2 lines"):
        read_offset(tmp_path / "run.log")


def test_not_finite(tmp_path):
    (tmp_path / "run.log").write_text("vos_mv = nan\n")
    with pytest.raises(MeasureError, match="nan"):
        read_offset(tmp_path / "run.log")


def test_samples_in_numeric_order(tmp_path):
    values = [0.5 * n - 3 for n in range(1, 13)]
    save(tmp_path, values)
    save(tmp_path, [9.0, 9.0], case="tt_fast_0_vin_0.9")
    assert samples(tmp_path, CASE, 12) == pytest.approx(values)


def test_gap_in_samples(tmp_path):
    save(tmp_path, [1.0, 2.0, 3.0], numbers=[1, 3, 4])
    with pytest.raises(MeasureError, match=r"missing \[2\]"):
        samples(tmp_path, CASE, 4)


def test_extra_sample(tmp_path):
    save(tmp_path, [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match=r"extra \[3\]"):
        samples(tmp_path, CASE, 2)


def test_sample_without_log(tmp_path):
    save(tmp_path, [1.0, 2.0])
    (tmp_path / f"{CASE}_sample_3").mkdir()
    with pytest.raises(MeasureError, match="sample_3/run.log: missing"):
        samples(tmp_path, CASE, 3)


def test_sample_from_case_file(tmp_path):
    save(tmp_path, [1.0])
    run = tmp_path / f"{CASE}_sample_2"
    run.mkdir()
    shutil.copy(CASES / "offset_run.log", run / "run.log")
    assert samples(tmp_path, CASE, 2) == pytest.approx([1.0, -0.53455])


def test_sigma():
    # the sample sigma, not the population's sqrt(5)
    assert sigma([1.0, -1.0, 3.0, -3.0]) == pytest.approx(np.sqrt(20 / 3), rel=1e-12)
    assert sigma([11.0, 9.0, 13.0, 7.0]) == pytest.approx(np.sqrt(20 / 3), rel=1e-12)


def test_sigma_of_one_sample():
    with pytest.raises(MeasureError, match="at least 2"):
        sigma([1.0])
