import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import tap_pad  # noqa: E402


@pytest.fixture(scope="module")
def pad():
    library = gdstk.Library()
    block = tap_pad.draw(library)
    (x0, y0), (x1, y1) = block.cell.bounding_box()
    return library, block, (x0, y0, x1, y1)


def test_cell_starts_at_the_origin(pad):
    _, _, (x0, y0, x1, y1) = pad
    assert (x0, y0) == pytest.approx((0, 0))
    assert (x1, y1) == pytest.approx((tap_pad.WIDTH, tap_pad.HEIGHT))


def test_every_port_has_a_pin(pad):
    _, block, _ = pad
    assert list(block.pins) == ["out", "pad", "vdd", "vss"]


def test_every_cell_name_starts_with_the_block(pad):
    library, _, _ = pad
    assert all(cell.name.startswith("tap_pad") for cell in library.cells)


def test_out_on_the_left_edge(pad):
    _, block, _ = pad
    layer, x0, _, _, _ = block.pins["out"]
    assert layer in ("met2", "met3") and x0 == pytest.approx(0)


def test_pad_on_the_right_edge_on_wide_metal(pad):
    _, block, (_, _, right, _) = pad
    layer, x0, y0, x1, y1 = block.pins["pad"]
    assert layer in ("met3", "met4")
    assert x1 == pytest.approx(right)
    assert min(x1 - x0, y1 - y0) >= 5


def test_supply_bars_span_the_cell(pad):
    _, block, (left, bottom, right, top) = pad
    for net, edge in (("vdd", top), ("vss", bottom)):
        layer, x0, y0, x1, y1 = block.pins[net]
        assert layer == "met3"
        assert (x0, x1) == pytest.approx((left, right))
        assert y1 - y0 >= 2
        assert edge in (pytest.approx(y0), pytest.approx(y1))
