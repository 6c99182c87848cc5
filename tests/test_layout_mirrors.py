import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import tap_bias  # noqa: E402
import tap_input_stage  # noqa: E402
import tap_output_stage  # noqa: E402
from matching import device_unit, finger_count, mirror_unit  # noqa: E402

BLOCKS = (tap_bias, tap_input_stage, tap_output_stage)

# each mirror as its reference and its copies, with the copy's fingers over the reference's
MIRRORS = {
    "beta multiplier nmos": ("xbm_n1", {"xbm_n2a": 1, "xbm_n2b": 1, "xbm_n2c": 1, "xbm_n2d": 1,
                                        **{f"xref_u{k}": 1 for k in range(1, 9)},
                                        **{f"xvr_u{k}": 1 for k in range(1, 9)},
                                        **{f"xosc_u{k}": 1 for k in range(1, 5)}}),
    "beta multiplier pmos": ("xbm_p1", {"xbm_p2": 1}),
    "folding sources": ("xd_fold", {"xcp_sink": 1, "xcp_ncas": 1, "xfs_a": 10, "xfs_b": 10}),
    "sink": ("xd_sink", {"xcn_tail": 1, "xcn_pcas": 1, "xsink": 28}),
    "tail": ("xd_tail", {"xtail": 8}),
    "pmos cascodes": ("xd_pcas", {"xpc_a": 16, "xpc_b": 16}),
    "nmos cascodes": ("xd_ncas", {"xnc_a": 10, "xnc_b": 10}),
    "summing mirror": ("xmir_a", {"xmir_b": 1}),
    "tail mirror": ("xnt_d", {"xnt_m": 1}),
    "top chopper and its replica": ("xd_pcas_switch", {"xct_sa": 10, "xct_sb": 10, "xct_xa": 10, "xct_xb": 10}),
    # xcb_xa, fbot_a's crossed switch, is drawn longer on purpose (test_crossed_switch_of_fbot_a_is_long)
    "bottom chopper and its replica": ("xd_ncas_switch", {"xcb_sa": 10, "xcb_sb": 10, "xcb_xb": 10, "xcb_xa_off": 10}),
    "input chopper nmos": ("xci_sp_n", {"xci_sn_n": 1, "xci_xp_n": 1, "xci_xn_n": 1}),
    "input chopper pmos": ("xci_sp_p", {"xci_sn_p": 1, "xci_xp_p": 1, "xci_xn_p": 1}),
}


def drawn_units():
    units = {}
    for module in BLOCKS:
        for name, pieces in module.draw(gdstk.Library()).units.items():
            if name in units:
                raise ValueError(f"{name} recorded in two blocks")
            units[name] = pieces
    return units


def schematic_devices():
    """w, l and nf of every transistor in the core's subcircuits"""
    devices = {}
    for name in ("tap_bias", "tap_input_stage", "tap_output_stage"):
        for line in (ROOT / "cir" / f"{name}.spice").read_text().splitlines():
            words = line.split("$")[0].split()
            if not words or not any(re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", w) for w in words):
                continue
            values = dict(word.split("=") for word in words if "=" in word)
            devices[words[0]] = (float(values["w"]), float(values["l"]), int(values.get("nf", 1)))
    return devices


@pytest.fixture(scope="module")
def units():
    return drawn_units()


@pytest.mark.parametrize("mirror", sorted(MIRRORS))
def test_mirror_is_drawn_from_one_unit(units, mirror):
    reference, copies = MIRRORS[mirror]
    mirror_unit(units, [reference, *copies])


@pytest.mark.parametrize("mirror", sorted(MIRRORS))
def test_mirror_ratio_by_unit_count(units, mirror):
    reference, copies = MIRRORS[mirror]
    for copy, ratio in copies.items():
        assert finger_count(units, copy) == ratio * finger_count(units, reference), copy


def test_schematic_follows_the_drawn_units(units):
    devices = schematic_devices()
    assert len(devices) > 60
    assert sorted(devices) == sorted(units)
    for name, (width, length, fingers) in devices.items():
        finger_width, finger_length = device_unit(units, name)
        assert finger_count(units, name) == fingers, name
        assert finger_length == pytest.approx(length), name
        assert fingers * finger_width == pytest.approx(width), name


def test_crossed_switch_of_fbot_a_is_long(units):
    """xcb_xa is four units of the switch finger at a longer length, whose gate charge and drop in
    the crossed phase balance the folding choppers' residual offset, and its held-off twin beside
    fbot_b's row is the same device (cir/tap_input_stage.spice)"""
    width, length = device_unit(units, "xd_ncas_switch")
    width_long, length_long = device_unit(units, "xcb_xa")
    assert width_long == pytest.approx(width)
    assert length_long == pytest.approx(tap_input_stage.FINGER["xcb_long"][1])
    assert length_long > 4 * length
    assert finger_count(units, "xcb_xa") == 8
    assert device_unit(units, "xcb_xb_off") == (width_long, length_long)
    assert finger_count(units, "xcb_xb_off") == 8


def test_matching_units_pass():
    units = {"a": [(6.0, 3.0, 2)], "b": [(6.0, 3.0, 10), (6.0, 3.0, 10)]}
    assert mirror_unit(units, ["a", "b"]) == (6.0, 3.0)
    assert finger_count(units, "b") == 20


@pytest.mark.parametrize("other", [(15.0, 3.0), (6.0, 1.0)])
def test_other_unit_fails_in_either_order(other):
    units = {"a": [(6.0, 3.0, 2)], "b": [(*other, 20)]}
    for names in (["a", "b"], ["b", "a"]):
        with pytest.raises(ValueError, match="more than one unit"):
            mirror_unit(units, names)


def test_device_drawn_with_two_units_fails():
    with pytest.raises(ValueError, match="drawn with fingers of"):
        device_unit({"a": [(6.0, 3.0, 10), (15.0, 3.0, 4)]}, "a")


@pytest.mark.parametrize("units", [{}, {"a": []}])
def test_missing_device_fails(units):
    with pytest.raises(KeyError, match="no unit recorded for a"):
        mirror_unit(units, ["a"])


def test_narrow_tail_reference_is_seen(monkeypatch):
    monkeypatch.setattr(tap_bias, "TAIL_W", 5.0)
    monkeypatch.setattr(tap_bias, "TAIL_UNITS", 2)
    reference, copies = MIRRORS["tail"]
    with pytest.raises(ValueError, match="xd_tail 5.0 x 1.0"):
        mirror_unit(drawn_units(), [reference, *copies])


def test_wide_folding_source_is_seen(monkeypatch):
    monkeypatch.setitem(tap_input_stage.FINGER, "xfs", (15.0, 3.0))
    monkeypatch.setitem(tap_input_stage.UNITS, "xfs", 4)
    reference, copies = MIRRORS["folding sources"]
    with pytest.raises(ValueError, match="xfs_a 15.0 x 3.0"):
        mirror_unit(drawn_units(), [reference, *copies])


def test_wide_top_switch_is_seen(monkeypatch):
    monkeypatch.setitem(tap_input_stage.FINGER, "xct", (2.0, 0.15))
    reference, copies = MIRRORS["top chopper and its replica"]
    with pytest.raises(ValueError, match="xct_sa 2.0 x 0.15"):
        mirror_unit(drawn_units(), [reference, *copies])


def test_device_left_out_fails(monkeypatch):
    rows = [spec for spec in tap_bias.SINK_ROW if spec[0] != "xcn_pcas"]
    monkeypatch.setattr(tap_bias, "SINK_ROW", rows)
    reference, copies = MIRRORS["sink"]
    with pytest.raises(KeyError, match="xcn_pcas"):
        mirror_unit(drawn_units(), [reference, *copies])
