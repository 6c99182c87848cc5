import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import lef  # noqa: E402
from devices import box, label  # noqa: E402

PINS = {"vin": ("INPUT", "ANALOG"), "vss": ("INOUT", "GROUND")}


def macro(path, pins=("vin", "vss"), shift=(-8.0, -2.0), pin_beyond=False):
    lib = gdstk.Library()
    cell = lib.new_cell("macro")
    x, y = shift
    box(cell, "met1", x, y, x + 10, y + 1)
    box(cell, "met2", x + 2, y + 3, x + 6, y + 4)
    if "vin" in pins:
        label(cell, "vin", "met2", x, y + 3, x + 1, y + 4)
    if "vss" in pins:
        label(cell, "vss", "met3", x + 8, y + 5, x + 10, y + 7)
    if pin_beyond:
        cell.add(gdstk.rectangle((x + 20, y), (x + 21, y + 1), layer=68, datatype=16))
        cell.add(gdstk.Label("vss", (x + 20.5, y + 0.5), layer=68, texttype=5))
    lib.write_gds(path)
    return path


def test_size_pins_and_obstructions_from_the_lower_left_corner(tmp_path):
    size, ports, obstructions = lef.abstract(macro(tmp_path / "m.gds"), "macro", PINS)
    assert size == (10.0, 7.0)
    assert ports["vin"] == {"met2": [(0.0, 3.0, 1.0, 4.0)]}
    assert ports["vss"] == {"met3": [(8.0, 5.0, 10.0, 7.0)]}
    # the pin's own metal is left out of the obstruction, the rest of the wire is in it
    assert obstructions["met2"] == [(2.0, 3.0, 6.0, 4.0)]
    assert obstructions["met1"] == [(0.0, 0.0, 10.0, 1.0)]
    assert "met3" not in obstructions


def test_the_written_abstract_names_every_pin_and_layer(tmp_path):
    size, ports, obstructions = lef.abstract(macro(tmp_path / "m.gds"), "macro", PINS)
    text = lef.write("macro", size, ports, obstructions, PINS)
    assert "SIZE 10 BY 7 ;" in text
    assert "PIN vin\n    DIRECTION INPUT ;\n    USE ANALOG ;" in text
    assert "USE GROUND ;" in text
    assert "RECT 0 3 1 4 ;" in text
    assert text.index("OBS") > text.index("END vss")


def test_a_port_without_a_pin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no pin drawn for vss"):
        lef.abstract(macro(tmp_path / "m.gds", pins=("vin",)), "macro", PINS)


def test_a_label_that_is_no_port_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no port"):
        lef.abstract(macro(tmp_path / "m.gds"), "macro", {"vin": ("INPUT", "ANALOG")})


def test_a_pin_off_its_metal_fails(tmp_path):
    with pytest.raises(lef.LefError, match="beyond drawn metal"):
        lef.abstract(macro(tmp_path / "m.gds", pin_beyond=True), "macro", PINS)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no cell"):
        lef.abstract(macro(tmp_path / "m.gds"), "other", PINS)


def test_a_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(lef.LefError, match="unreadable"):
        lef.abstract(tmp_path / "none.gds", "macro", PINS)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(lef.LefError, match="unreadable"):
        lef.abstract(garbled, "macro", PINS)
