import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import tap_input_stage  # noqa: E402
from matching import centroid, centroid_offset  # noqa: E402

PITCH = 0.8


def row(pattern):
    fingers = {}
    for k, name in enumerate(pattern):
        fingers.setdefault(name, []).append((k * PITCH, 3.0))
    return fingers


def test_abba_shares_its_centroid():
    assert centroid_offset(row("ABBA"), "A", "B") == pytest.approx((0, 0))


def test_aabb_is_two_pitches_apart():
    assert centroid_offset(row("AABB"), "A", "B") == pytest.approx((2 * PITCH, 0))


def test_either_order_gives_the_same_distance():
    fingers = {"A": [(0, 0), (1, 2)], "B": [(4, 1), (6, 5)]}
    assert centroid_offset(fingers, "A", "B") == centroid_offset(fingers, "B", "A") == pytest.approx((4.5, 2))


def test_y_offset_of_stacked_rows():
    fingers = {"A": [(0, 0), (0, 4)], "B": [(0, 4), (0, 4)]}
    assert centroid_offset(fingers, "A", "B") == pytest.approx((0, 2))


def test_missing_device_fails():
    with pytest.raises(KeyError):
        centroid_offset(row("ABBA"), "A", "C")


def test_empty_device_fails():
    with pytest.raises(ValueError):
        centroid({"A": []}["A"])


@pytest.fixture(scope="module")
def input_stage():
    return tap_input_stage.draw(gdstk.Library())


@pytest.mark.parametrize("first, second", [("xpp_p", "xpp_n"), ("xnp_p", "xnp_n")])
def test_drawn_pairs_share_their_centroid(input_stage, first, second):
    fingers = input_stage.fingers
    assert len(fingers[first]) == len(fingers[second]) > 0
    dx, dy = centroid_offset(fingers, first, second)
    assert dx < 0.001 and dy < 0.001


def test_a_swapped_nmos_pair_is_seen(monkeypatch):
    table = [("tailn", "tailn")] + [("vinp", "ftop_b")] * 4 + [("vinn", "ftop_a")] * 4 + [("tailn", "tailn")]
    monkeypatch.setattr(tap_input_stage, "PAIR_N", table)
    fingers = tap_input_stage.draw(gdstk.Library()).fingers
    dx, _ = centroid_offset(fingers, "xnp_p", "xnp_n")
    assert dx > 1
