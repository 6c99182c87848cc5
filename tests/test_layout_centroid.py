import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import tap_input_stage  # noqa: E402
from matching import centroid, centroid_offset, mirror_offset  # noqa: E402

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
    table = [("tailn", "tailn")] + [("gate_p", "ftop_b")] * 4 + [("gate_n", "ftop_a")] * 4 + [("tailn", "tailn")]
    monkeypatch.setattr(tap_input_stage, "PAIR_N", table)
    fingers = tap_input_stage.draw(gdstk.Library()).fingers
    dx, _ = centroid_offset(fingers, "xnp_p", "xnp_n")
    assert dx > 1


# each switch of a chopper half and its mirror image in the other half
SWITCH_PAIRS = [("xci_sp_n", "xci_sn_n"), ("xci_xp_n", "xci_xn_n"), ("xci_sp_p", "xci_sn_p"),
                ("xci_xp_p", "xci_xn_p"), ("xct_sa", "xct_sb"), ("xct_xa", "xct_xb"),
                ("xcb_sa", "xcb_sb"), ("xcb_xa_off", "xcb_xb"), ("xcb_xa", "xcb_xb_off")]


def test_mirror_images_about_their_axis():
    fingers = {"A": [(1.0, 2.0), (2.0, 2.0)], "B": [(8.0, 2.0), (9.0, 2.0)]}
    assert mirror_offset(fingers, "A", "B", 5.0) == pytest.approx((0, 0))


def test_a_shifted_half_is_seen_in_either_order():
    fingers = {"A": [(1.0, 2.0), (2.0, 2.0)], "B": [(8.5, 3.0), (9.5, 3.0)]}
    assert mirror_offset(fingers, "A", "B", 5.0) == pytest.approx((0.5, 1.0))
    assert mirror_offset(fingers, "B", "A", 5.0) == pytest.approx((0.5, 1.0))


def test_mirror_of_a_missing_device_fails():
    with pytest.raises(KeyError):
        mirror_offset(row("AB"), "A", "C", 0.0)


@pytest.mark.parametrize("first, second", SWITCH_PAIRS)
def test_chopper_halves_are_mirror_images(input_stage, first, second):
    fingers = input_stage.fingers
    assert len(fingers[first]) == len(fingers[second]) > 0
    dx, dy = mirror_offset(fingers, first, second, tap_input_stage.CENTRE)
    assert dx < 0.001 and dy < 0.001


def test_an_unmirrored_top_chopper_is_seen(monkeypatch):
    monkeypatch.setitem(tap_input_stage.TOP, "b", list(reversed(tap_input_stage.TOP["b"])))
    fingers = tap_input_stage.draw(gdstk.Library()).fingers
    dx, _ = mirror_offset(fingers, "xct_sa", "xct_sb", tap_input_stage.CENTRE)
    assert dx > 0.5
