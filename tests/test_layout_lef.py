import sys
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import lef  # noqa: E402
import tap_analog  # noqa: E402
from devices import box, label  # noqa: E402

PINS = {"vin": ("INPUT", "ANALOG"), "vss": ("INOUT", "GROUND")}
BUILT_GDS = ROOT / "build" / "gds" / "tap_analog.gds"
BUILT_LEF = ROOT / "build" / "lef" / "tap_analog.lef"
ROUTING = ("li1", "met1", "met2", "met3", "met4")


def macro(path, pins=("vin", "vss"), shift=(-8.0, -2.0), pin_beyond=False, vss_inside=False):
    lib = gdstk.Library()
    inner = lib.new_cell("pair")
    box(inner, "met1", 3, 1, 5, 2)
    cell = lib.new_cell("macro")
    x, y = shift
    cell.add(gdstk.Reference(inner, (x, y)))
    box(cell, "met1", x, y, x + 10, y + 1)
    box(cell, "met2", x + 2, y + 3, x + 6, y + 4)
    box(cell, "met4", x + 9, y + 6, x + 10, y + 7)
    if "vin" in pins:
        label(cell, "vin", "met2", x, y + 3, x + 1, y + 4)
    if "vss" in pins:
        if vss_inside:
            label(cell, "vss", "met3", x + 7, y + 4, x + 9, y + 6)
        else:
            label(cell, "vss", "met3", x + 8, y + 5, x + 10, y + 7)
    if pin_beyond:
        cell.add(gdstk.rectangle((x + 20, y), (x + 21, y + 1), layer=68, datatype=16))
        cell.add(gdstk.Label("vss", (x + 20.5, y + 0.5), layer=68, texttype=5))
    lib.write_gds(path)
    return path


def test_every_routing_layer_is_obstructed_but_for_its_pins(tmp_path):
    size, ports, obstructions = lef.abstract(macro(tmp_path / "m.gds"), "macro", PINS)
    assert size == (10.0, 7.0)
    assert ports["vin"] == {"met2": [(0.0, 3.0, 1.0, 4.0)]}
    assert ports["vss"] == {"met3": [(8.0, 5.0, 10.0, 7.0)]}
    for metal in ("li1", "met1", "met4"):
        assert obstructions[metal] == [(0.0, 0.0, 10.0, 7.0)]
    # the pins' own metal is cut out of the obstruction, and nothing else
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in obstructions["met2"]) == pytest.approx(69.0)
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in obstructions["met3"]) == pytest.approx(66.0)
    assert "met5" not in obstructions


def test_met5_covers_the_shielded_cells_alone(tmp_path):
    _, _, obstructions = lef.abstract(macro(tmp_path / "m.gds"), "macro", PINS, shielded=("pair",))
    assert obstructions["met5"] == [(3.0, 1.0, 5.0, 2.0)]


def test_a_shielded_cell_that_is_not_placed_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no placement of other"):
        lef.abstract(macro(tmp_path / "m.gds"), "macro", PINS, shielded=("pair", "other"))


def test_a_pin_away_from_the_edge_fails(tmp_path):
    with pytest.raises(lef.LefError, match="does not reach the macro's edge"):
        lef.abstract(macro(tmp_path / "m.gds", vss_inside=True), "macro", PINS)


def test_the_written_abstract_reads_back(tmp_path):
    size, ports, obstructions = lef.abstract(macro(tmp_path / "m.gds"), "macro", PINS, shielded=("pair",))
    text = lef.write("macro", size, ports, obstructions, PINS)
    assert "PIN vin\n    DIRECTION INPUT ;\n    USE ANALOG ;" in text
    assert text.index("OBS") > text.index("END vss")
    assert lef.read(text) == (size, ports, obstructions)


def test_a_garbled_abstract_fails():
    with pytest.raises(lef.LefError, match="unread"):
        lef.read("SIZE 10 BY 7 ;\nOBS\nLAYER met1 ;\nRECT 0 0 ten 7 ;\n")
    with pytest.raises(lef.LefError, match="outside"):
        lef.read("SIZE 10 BY 7 ;\nRECT 0 0 10 7 ;\n")
    with pytest.raises(lef.LefError, match="no SIZE"):
        lef.read("OBS\nLAYER met1 ;\nRECT 0 0 10 7 ;\n")
    with pytest.raises(lef.LefError, match="no obstruction"):
        lef.read("SIZE 10 BY 7 ;\n")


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


# the macro's own abstract, as make writes it


def region(boxes, scale=1000):
    area = db.Region()
    for x0, y0, x1, y1 in boxes:
        area.insert(db.Box(round(x0 * scale), round(y0 * scale), round(x1 * scale), round(y1 * scale)))
    return area.merged()


def built():
    if not BUILT_LEF.is_file() or not BUILT_GDS.is_file():
        pytest.fail(f"{BUILT_LEF} and {BUILT_GDS} come from make layout, which has not run")
    return lef.read(BUILT_LEF.read_text())


def test_the_macro_is_closed_on_every_routing_layer_but_for_its_pins():
    (width, height), pins, obstructions = built()
    whole = region([(0, 0, width, height)])
    assert set(pins) == set(tap_analog.PINS)
    for metal in ROUTING:
        pin_area = region([b for shapes in pins.values() for b in shapes.get(metal, [])])
        obstructed = region(obstructions.get(metal, []))
        assert (obstructed & pin_area).is_empty(), metal
        assert (whole - obstructed - pin_area).is_empty(), f"{metal} has an opening beside its pins"


def test_every_pin_is_reached_from_the_macro_edge():
    (width, height), pins, _ = built()
    for net, shapes in pins.items():
        for x0, y0, x1, y1 in (b for boxes in shapes.values() for b in boxes):
            assert x0 == 0 or y0 == 0 or x1 == width or y1 == height, net


def test_met5_covers_the_mux_and_the_input_stage():
    _, _, obstructions = built()
    layout = db.Layout()
    layout.read(str(BUILT_GDS))
    top = layout.cell("tap_analog")
    origin = top.bbox().p1
    scale = round(1 / layout.dbu)
    shielded = lef.cell_boxes(layout, top, ("tap_mux", "tap_input_stage"))
    assert len(shielded) == 2
    cover = region(obstructions["met5"], scale)
    for piece in shielded:
        assert (db.Region(piece.moved(-origin.x, -origin.y)) - cover).is_empty()
