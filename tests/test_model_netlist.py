import pytest

from model import ModelError, decks
from model.netlist import cells, includes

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
