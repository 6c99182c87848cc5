import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.noise_parts import contributions

ROOT = Path(__file__).resolve().parents[1]
MIRROR = "onoise.m.xdut.xcore.xinput.xmir_a.msky130_fd_pr__nfet_01v8"
PAIR = "onoise.m.xdut.xcore.xinput.xpp_p.msky130_fd_pr__pfet_01v8_lvt"
BODY = "onoise_r.xdut.xpad.xrs.rbody"
HEAD = "onoise_r.xdut.xpad.xrs.rhead"


def save(path, columns):
    names = list(columns)
    path.write_text(" ".join(names) + "\n" + " ".join(f"{columns[name]:.10e}" for name in names) + "\n")
    return path


def spectrum(mirror=4e-8, pair=3e-8, body=0.0, head=0.0, gain=2.0, frequency=1e4):
    total = (mirror ** 2 + pair ** 2 + body ** 2 + head ** 2) ** 0.5
    return {
        "frequency": frequency,
        "inoise_spectrum": total / gain,
        MIRROR: mirror, MIRROR + ".1overf": 0.9 * mirror, MIRROR + ".id": 0.4 * mirror,
        PAIR: pair, PAIR + ".1overf": 0.8 * pair,
        BODY: body, BODY + "_thermal": body, HEAD: head, HEAD + "_thermal": head,
        "onoise_spectrum": total,
    }


def test_known_answer(tmp_path):
    density, ranked = contributions(save(tmp_path / "noise_parts.dat", spectrum()))
    assert density == pytest.approx(25e-9)
    assert ranked[0][0] == "xcore.xinput.xmir_a"
    assert ranked[0][1] == pytest.approx(20e-9)
    assert ranked[0][2] == pytest.approx(0.64)
    assert ranked[1][2] == pytest.approx(0.36)


@pytest.mark.parametrize("mirror, pair, first", [(4e-8, 3e-8, "xcore.xinput.xmir_a"),
                                                 (3e-8, 4e-8, "xcore.xinput.xpp_p")])
def test_largest_first_either_way(tmp_path, mirror, pair, first):
    _, ranked = contributions(save(tmp_path / "noise_parts.dat", spectrum(mirror, pair)))
    assert ranked[0][0] == first
    assert ranked[0][2] == pytest.approx(0.64)


def test_resistor_body_and_heads_are_one_instance(tmp_path):
    _, ranked = contributions(save(tmp_path / "noise_parts.dat", spectrum(body=3e-8, head=4e-8)))
    shares = {name: share for name, _, share in ranked}
    assert shares["xpad.xrs"] == pytest.approx(25 / 50)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        contributions(tmp_path / "noise_parts.dat")


def test_garbled_value_fails(tmp_path):
    path = save(tmp_path / "noise_parts.dat", spectrum())
    path.write_text(path.read_text().replace("e-08", "e-0x", 1))
    with pytest.raises(MeasureError):
        contributions(path)


def test_missing_total_fails(tmp_path):
    columns = spectrum()
    del columns["onoise_spectrum"]
    with pytest.raises(MeasureError):
        contributions(save(tmp_path / "noise_parts.dat", columns))


def test_other_frequency_fails(tmp_path):
    with pytest.raises(MeasureError):
        contributions(save(tmp_path / "noise_parts.dat", spectrum(frequency=1e3)))


def test_contributions_that_miss_the_total_fail(tmp_path):
    columns = spectrum()
    columns["onoise_spectrum"] *= 2
    with pytest.raises(MeasureError):
        contributions(save(tmp_path / "noise_parts.dat", columns))


def test_command_prints_figures_and_fails_without_data(tmp_path):
    save(tmp_path / "noise_parts.dat", spectrum())
    done = subprocess.run([sys.executable, "-m", "measure.noise_parts", "--dir", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "vn_nv = 25" in done.stdout
    (tmp_path / "noise_parts.dat").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.noise_parts", "--dir", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1
