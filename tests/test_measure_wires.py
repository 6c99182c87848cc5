import pytest

from measure import MeasureError
from measure.wires import NETS, capacitance, wiring

BLOCKS = {
    "tap_mux": "* tap_mux\nC0 vin vss 4f\nC1 vin on0 1f\nC2 on0 vss 2f\nC3 on1 vss 2f\nC4 on2 vss 2f\nC5 on3 vss 2f\n",
    "tap_core": ("* tap_core\nC0 vinp vss 6f\nC1 out vss 10f\nC2 vinn out 3f\nC3 run vss 1f\nC4 boost vss 1f\n"
                 "C5 ch vss 2f\nC6 chb vss 2f\nC7 ch chb 1f\nC8 osc_bias vss 3f\n"),
    "tap_pad": "* tap_pad\nC0 out vss 8f\n",
}
MACRO = ("* tap_analog\nC0 vin vss 30f\nC1 vin on0 1f\nC2 out vss 2.5e-14\nC3 on0 vss 5f\nC4 on1 vss 4f\n"
         "C5 on2 vss 4f\nC6 on3 vss 4f\nC7 run vss 0.004p\nC8 boost vss 3f\n"
         "C9 ch vss 12f\nC10 chb vss 5f\nC11 ch chb 1f\nC12 osc_bias vss 7f\n")


def write(tmp_path, macro=MACRO, blocks=BLOCKS):
    paths = {}
    for name, text in blocks.items():
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text(text)
    whole = tmp_path / "tap_analog.spice"
    whole.write_text(macro)
    return whole, paths


def test_a_coupling_capacitor_counts_on_both_nets(tmp_path):
    whole, paths = write(tmp_path)
    totals = capacitance(paths["tap_mux"])
    assert totals["vin"] == pytest.approx(5e-15)
    assert totals["on0"] == pytest.approx(3e-15)


def test_wiring_is_the_macro_less_the_blocks(tmp_path):
    whole, paths = write(tmp_path)
    loads = wiring(whole, paths)
    assert set(loads) == set(NETS)
    assert loads["vin"] == pytest.approx(31 - 5 - 6)
    # out is the core's out and vinn and the pad's out: 25 - (13 + 3 + 8)
    assert loads["out"] == pytest.approx(1)
    assert loads["run"] == pytest.approx(3)
    assert loads["on0"] == pytest.approx(6 - 3)
    # ch: 13 - 3 and chb: 6 - 3, unequal so that a swap of the two shows
    assert loads["ch"] == pytest.approx(10)
    assert loads["chb"] == pytest.approx(3)
    assert loads["osc_bias"] == pytest.approx(7 - 3)


def test_a_net_missing_from_either_side_fails(tmp_path):
    whole, paths = write(tmp_path, macro=MACRO.replace("boost", "boast"))
    with pytest.raises(MeasureError, match="no net boost"):
        wiring(whole, paths)
    blocks = dict(BLOCKS, tap_core=BLOCKS["tap_core"].replace("vinp", "vinq"))
    whole, paths = write(tmp_path, blocks=blocks)
    with pytest.raises(MeasureError, match="no net vinp"):
        wiring(whole, paths)


@pytest.mark.parametrize("text, message", [
    ("* no capacitors\nR0 a b 1k\n", "no capacitor"),
    ("C0 vin vss\n", "unread capacitor"),
    ("C0 vin vss 4q\n", "unread capacitance"),
])
def test_a_garbled_extraction_fails(tmp_path, text, message):
    path = tmp_path / "x.spice"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        capacitance(path)
    with pytest.raises(MeasureError, match="missing"):
        capacitance(tmp_path / "none.spice")
