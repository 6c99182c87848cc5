import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import tap_analog  # noqa: E402
import tap_core  # noqa: E402
import tap_mux  # noqa: E402
import tap_pad  # noqa: E402

AREA_BUDGET = 1.3
VIN_LENGTH = 3.0


def area(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return (x1 - x0) * (y1 - y0)


@pytest.fixture(scope="module")
def macro():
    return tap_analog.shifted(tap_analog.draw(gdstk.Library()))


def test_macro_area_within_its_budget(macro):
    blocks = sum(area(module.draw(gdstk.Library()).cell) for module in (tap_mux, tap_core, tap_pad))
    assert area(macro.cell) <= AREA_BUDGET * blocks


def test_macro_starts_at_the_origin(macro):
    (x0, y0), _ = macro.cell.bounding_box()
    assert (x0, y0) == pytest.approx((0, 0))


def test_every_port_has_a_pin_on_its_edge(macro):
    assert set(macro.pins) == set(tap_analog.PINS)
    _, (right, top) = macro.cell.bounding_box()
    for net, (layer, x0, y0, x1, y1) in macro.pins.items():
        if net.startswith("in"):
            assert x0 == pytest.approx(0), net
        elif net == "pad":
            assert x1 == pytest.approx(right)
        elif net in ("run", "boost", "ch", "chb", "osc_bias") or net.startswith("on"):
            assert y1 == pytest.approx(top), net
        elif net == "vss":
            assert y0 == pytest.approx(0)


def test_vin_is_one_short_wire_on_one_layer():
    library = gdstk.Library()
    core = tap_core.draw(library)
    mux = tap_mux.draw(library)
    assert core.pins["vinp"][0] == mux.pins["vin"][0]
    assert tap_analog.MUX_GAP <= VIN_LENGTH


def test_a_macro_over_its_budget_is_seen(monkeypatch):
    # the mux moved far from the core widens the macro past 1.3 times the blocks
    monkeypatch.setattr(tap_analog, "MUX_GAP", 60.0)
    wide = tap_analog.draw(gdstk.Library())
    blocks = sum(area(module.draw(gdstk.Library()).cell) for module in (tap_mux, tap_core, tap_pad))
    assert area(wide.cell) > AREA_BUDGET * blocks
