import subprocess
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tools"))
import biterr  # noqa: E402

cases = root / "tests" / "cases"
timing = dict(start=100e-9, period=147.5e-9, latency=200e-9, threshold=0.9)


def errors_of(name):
    return biterr.count_errors(biterr.read_waveform(cases / name), biterr.read_pattern(cases / "pattern.txt"), **timing)


def test_clean_stream_has_no_error():
    assert errors_of("clean.dat") == 0


def test_one_flipped_bit_counts_exactly_one():
    assert errors_of("one_flipped.dat") == 1


@pytest.mark.parametrize("name", ["late_one_bit.dat", "early_one_bit.dat"])
def test_stream_shifted_by_one_bit_fails_alignment(name):
    with pytest.raises(biterr.CaptureError, match="aligned one bit"):
        errors_of(name)


def test_empty_capture_fails():
    with pytest.raises(biterr.CaptureError, match="empty"):
        errors_of("empty.dat")


def test_garbled_capture_fails():
    with pytest.raises(biterr.CaptureError):
        errors_of("garbled.dat")


def test_missing_capture_fails():
    with pytest.raises(biterr.CaptureError):
        errors_of("no_such_file.dat")


def test_command_prints_figure_and_fails_on_bad_input():
    arguments = ["--start", "100e-9", "--period", "147.5e-9", "--latency", "200e-9", "--threshold", "0.9"]
    done = subprocess.run([sys.executable, root / "tools" / "biterr.py", cases / "one_flipped.dat", cases / "pattern.txt", *arguments],
                          capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "bit_errors = 1"
    done = subprocess.run([sys.executable, root / "tools" / "biterr.py", cases / "empty.dat", cases / "pattern.txt", *arguments],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "empty" in done.stderr
