import os
import pathlib
import stat
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = ROOT / "bench" / "logic" / "run.sh"


def fake_vvp(tmp_path, body):
    path = tmp_path / "fake_vvp"
    path.write_text("#!/usr/bin/env bash\n" + body + "\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def run(tmp_path, vvp=None):
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    if vvp is not None:
        env["VVP"] = str(vvp)
    return subprocess.run(["bash", str(RUNNER)], env=env, capture_output=True, text=True, timeout=120)


def summary_lines(result):
    return [line for line in result.stdout.splitlines() if line.startswith("failures = ")]


# real testbench on the real decoder

def test_decoder_passes(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert summary_lines(result) == ["failures = 0"]
    assert (tmp_path / "work" / "logic.log").is_file()


# summary parsing

def test_count_is_passed_on(tmp_path):
    result = run(tmp_path, fake_vvp(tmp_path, 'echo "FAIL one"; echo "failures = 3"'))
    assert result.returncode == 0, result.stderr
    assert summary_lines(result) == ["failures = 3"]


def test_missing_summary_fails(tmp_path):
    result = run(tmp_path, fake_vvp(tmp_path, 'echo "checks run: 10"'))
    assert result.returncode != 0
    assert summary_lines(result) == []


def test_garbled_summary_fails(tmp_path):
    result = run(tmp_path, fake_vvp(tmp_path, 'echo "failures = many"'))
    assert result.returncode != 0
    assert summary_lines(result) == []


def test_two_summaries_fail(tmp_path):
    result = run(tmp_path, fake_vvp(tmp_path, 'echo "failures = 0"; echo "failures = 2"'))
    assert result.returncode != 0
    assert summary_lines(result) == []


def test_crash_after_summary_fails(tmp_path):
    result = run(tmp_path, fake_vvp(tmp_path, 'echo "failures = 0"; exit 3'))
    assert result.returncode != 0
    assert summary_lines(result) == []


def test_compile_error_fails(tmp_path):
    work = tmp_path / "work"
    work.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(work), IVERILOG="false")
    result = subprocess.run(["bash", str(RUNNER)], env=env, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert summary_lines(result) == []


# the planted fault on the real decoder

def test_decoder_slip_fails_the_bench(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl/tap_control.sv", "bench/logic/run.sh", "bench/logic/tap_control_tb.sv"):
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        (copy / part).write_bytes((ROOT / part).read_bytes())
    patch = ROOT / "tests" / "faults" / "decoder_slip.patch"
    applied = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "fuzz" not in applied.stdout and "offset" not in applied.stdout, applied.stdout

    work = tmp_path / "work"
    work.mkdir()
    result = subprocess.run(["bash", str(copy / "bench" / "logic" / "run.sh")],
                            env=dict(os.environ, SIGNOFF_DIR=str(work)),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    counts = summary_lines(result)
    assert len(counts) == 1 and counts[0] != "failures = 0"
