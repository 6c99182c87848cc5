import numpy as np
import pytest

from model import ModelError
from model.offset import block_sigmas, coefficients, draws, sigma_vt, transistors

NETLIST = """* tap_core
.subckt tap_input_stage vinp vinn drive vdd vss
xnp_a drive vinp tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 $ pair
xnp_b
+ drive vinn tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2
.ends
.subckt tap_core vinp vinn out run boost vdd vss
xinput vinp vinn out vdd vss tap_input_stage
xsink out vbn vss vss sky130_fd_pr__nfet_01v8 w=84 l=1
.ends
"""


def test_transistors_are_found_through_the_hierarchy():
    found = transistors(NETLIST)
    assert found == [
        ("xcore.xinput.xnp_a", "sky130_fd_pr__nfet_01v8_lvt", 48.0, 2.0),
        ("xcore.xinput.xnp_b", "sky130_fd_pr__nfet_01v8_lvt", 48.0, 2.0),
        ("xcore.xsink", "sky130_fd_pr__nfet_01v8", 84.0, 1.0),
    ]


def test_pelgrom_sigma_falls_with_the_root_of_area():
    assert sigma_vt(5e-3, 1, 1) == pytest.approx(5e-3)
    assert sigma_vt(5e-3, 48, 2) == pytest.approx(5e-3 / np.sqrt(96))


def test_block_sigma_adds_in_power_and_keeps_blocks_apart():
    found = transistors(NETLIST)
    coefficient = {"sky130_fd_pr__nfet_01v8_lvt": 5e-3, "sky130_fd_pr__nfet_01v8": 8e-3}
    sensitivity = {"xcore.xinput.xnp_a": 1.0, "xcore.xinput.xnp_b": -1.0, "xcore.xsink": 0.01}
    sigmas = block_sigmas(found, sensitivity, coefficient)
    assert sigmas["xinput"] == pytest.approx(np.sqrt(2) * 5e-3 / np.sqrt(96))
    assert sigmas["xsink"] == pytest.approx(0.01 * 8e-3 / np.sqrt(84))


def test_draws_have_the_root_sum_square_sigma_and_are_repeatable():
    sigmas = {"a": 3e-3, "b": 4e-3}
    first = draws(sigmas, systematic=1e-3, count=20000)
    assert np.std(first) == pytest.approx(5e-3, rel=0.03)
    assert np.mean(first) == pytest.approx(1e-3, abs=1e-4)
    assert np.array_equal(draws(sigmas), draws(sigmas))


def test_missing_parts_fail(tmp_path):
    found = transistors(NETLIST)
    with pytest.raises(ModelError, match="sensitivity"):
        block_sigmas(found, {}, {"sky130_fd_pr__nfet_01v8_lvt": 5e-3, "sky130_fd_pr__nfet_01v8": 8e-3})
    with pytest.raises(ModelError, match="coefficient"):
        block_sigmas(found, {path: 1.0 for path, *_ in found}, {})
    with pytest.raises(ModelError, match="no subcircuit"):
        transistors(NETLIST, top="tap_nothing")
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models_fet.spice\n")
    with pytest.raises(ModelError, match="no mismatch"):
        coefficients(header)
