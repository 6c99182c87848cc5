import pytest

from model import ModelError, decks
from model.netlist import cells, includes, wire_loads

CASE = "tests/cases/model_netlist.spice"


def test_origins_come_from_the_netlist_comments():
    origins = cells(CASE)
    assert origins["tap_core"] == "extracted by Magic"
    assert origins["tap_mux"] == "schematic"
    assert origins["tap_pad"] == "origin not stated"


def test_a_cell_defined_twice_is_refused(tmp_path):
    text = open(CASE).read()
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(text + ".subckt tap_core vinp vinn out run boost vdd vss\n.ends\n")
    with pytest.raises(ModelError, match="defined twice"):
        cells(doubled)


def test_a_missing_cell_or_file_is_refused(tmp_path):
    partial = tmp_path / "partial.spice"
    partial.write_text(open(CASE).read().replace("tap_pad", "tap_pod"))
    with pytest.raises(ModelError, match="no tap_pad"):
        cells(partial)
    with pytest.raises(ModelError, match="missing"):
        cells(tmp_path / "none.spice")


@pytest.mark.parametrize("deck", [
    decks.stage("HEADER", "NETLIST", 1),
    decks.stage("HEADER", "NETLIST", 0),
    decks.slew("HEADER", "NETLIST"),
    decks.follower("HEADER", "NETLIST"),
    decks.settle("HEADER", "NETLIST"),
])
def test_decks_take_every_cell_from_the_signoff_netlist_alone(deck):
    # ngspice keeps the first definition of a subcircuit, so any other include ahead of the
    # netlist, such as cir/tap_top.spice, would put the schematic core into the comparison
    assert includes(deck) == ["HEADER", "NETLIST"]
    assert "cir/" not in deck
    assert ".subckt" not in deck.lower()


WIRED = """.subckt tap_analog in0 pad vdd vss
xwires vin out vss tap_analog_wires
.ends tap_analog

.subckt tap_analog_wires vin out vss
* from the extraction
cw_vin vin vss 12.5f $ run named here
cw_out out vss 3f
.ends tap_analog_wires
"""


def test_wire_loads_come_from_the_wiring_subcircuit(tmp_path):
    macro = tmp_path / "tap_analog.spice"
    macro.write_text(WIRED)
    assert wire_loads(macro) == [("cw_vin", "vin", "12.5f"), ("cw_out", "out", "3f")]


def test_decks_carry_the_macro_wire_loads(tmp_path, monkeypatch):
    macro = tmp_path / "tap_analog.spice"
    macro.write_text(WIRED)
    monkeypatch.setattr(decks, "MACRO", macro)
    deck = decks.settle("HEADER", "NETLIST")
    assert "cw_vin vin 0 12.5f" in deck and "cw_out out 0 3f" in deck
    assert "25f" not in deck


@pytest.mark.parametrize("text, message", [
    (WIRED.replace("tap_analog_wires", "tap_analog_loads"), "no subcircuit"),
    (WIRED.replace("cw_out out vss 3f", "cw_out out vss"), "unread line"),
    (WIRED.replace("cw_out out vss 3f", "rw_out out vss 3"), "unread line"),
    (".subckt tap_analog_wires vin vss\n.ends\n", "no wire load"),
])
def test_a_garbled_wiring_subcircuit_is_refused(tmp_path, text, message):
    macro = tmp_path / "tap_analog.spice"
    macro.write_text(text)
    with pytest.raises(ModelError, match=message):
        wire_loads(macro)
    with pytest.raises(ModelError, match="missing"):
        wire_loads(tmp_path / "none.spice")
