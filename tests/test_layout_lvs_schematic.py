import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import lvs_schematic  # noqa: E402

MACRO = """.subckt tap_analog in0 pad vdd vss
xmux in0 vin vdd vss tap_mux
xwires vin out vss tap_analog_wires
.ends tap_analog

.subckt tap_analog_wires vin out vss
cw_vin vin vss 12f
.ends tap_analog_wires

.include tap_mux.spice
"""


def test_the_wiring_leaves_and_the_blocks_stay():
    text = lvs_schematic.strip(MACRO, "cir", "build/lvs")
    assert "xmux in0 vin vdd vss tap_mux" in text
    assert "tap_analog_wires" not in text and "cw_vin" not in text
    assert ".include ../../cir/tap_mux.spice" in text
    assert text.count(".ends") == 1


def test_an_open_wiring_subcircuit_fails():
    with pytest.raises(ValueError, match="no .ends"):
        lvs_schematic.strip(MACRO.replace(".ends tap_analog_wires", ""), "cir", "build/lvs")


def test_a_macro_without_wiring_is_refused(tmp_path):
    source = tmp_path / "tap_analog.spice"
    source.write_text(".subckt tap_analog a vss\n.ends\n")
    assert lvs_schematic.main([str(source), str(tmp_path / "out" / "x.spice")]) == 1
