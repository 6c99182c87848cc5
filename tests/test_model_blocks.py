import numpy as np
import pytest

from model import ModelError
from model.blocks import at, series_rc, stage_from
from model.spice import printed


def test_series_branch_values_come_back():
    frequency = 1e6
    admittance = 1 / (1e3 + 1 / (2j * np.pi * frequency * 1e-12))
    r, c = series_rc(admittance, frequency)
    assert r == pytest.approx(1e3)
    assert c == pytest.approx(1e-12)


def test_an_inductive_branch_is_refused():
    with pytest.raises(ModelError, match="not capacitive"):
        series_rc(1 / (1e3 + 1j * 10), 1e6)


def test_interpolation_stays_inside_the_run():
    frequency = np.array([1e3, 1e4, 1e5])
    values = np.array([1 + 1j, 2 + 2j, 3 + 3j])
    assert at(frequency, values, 1e4) == 2 + 2j
    assert at(frequency, values, np.sqrt(1e3 * 1e4)) == pytest.approx(1.5 + 1.5j)
    with pytest.raises(ModelError):
        at(frequency, values, 1e6)


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        stage_from(tmp_path, "00", 0.3, 1)


def test_printed_values_must_all_be_there_and_numbers():
    log = "rise_00 = 2.5E-05\nfall_00 = 2.6e-05\n"
    assert printed(log, ["rise_00", "fall_00"]) == {"rise_00": 2.5e-5, "fall_00": 2.6e-5}
    with pytest.raises(ModelError, match="sink_00"):
        printed(log, ["rise_00", "sink_00"])
    with pytest.raises(ModelError, match="printed as"):
        printed("rise_00 = nan?\n", ["rise_00"])


def test_report_prints_figures_and_refuses_a_broken_one(capsys):
    from model import ModelError, report
    assert report("model", lambda: {"pm_deg": 65.5}) == 0
    assert capsys.readouterr().out == "pm_deg = 65.5\n"
    assert report("model", lambda: {"pm_deg": float("nan")}) == 1
    assert "pm_deg came out as nan" in capsys.readouterr().err

    def failing():
        raise ModelError("no run")
    assert report("model", failing) == 1
    assert capsys.readouterr().out == ""
