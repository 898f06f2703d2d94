import subprocess
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tools"))
import biterr  # noqa: E402

cases = root / "tests" / "cases"
timing = dict(window=(40e-9, 180e-9), threshold=0.9)
arguments = ["--start", "300e-9", "--period", "147.5e-9", "--window", "40e-9", "180e-9", "--threshold", "0.9"]


def errors_of(name, **changes):
    pattern = biterr.read_pattern(cases / "pattern.txt")
    starts = biterr.uniform_starts(300e-9, 147.5e-9, len(pattern))
    return biterr.count_errors(biterr.read_trace(cases / name), pattern, starts, **{**timing, **changes})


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
    done = subprocess.run([sys.executable, root / "tools" / "biterr.py", cases / "one_flipped.dat", cases / "pattern.txt",
                           *arguments], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "bit_errors = 1"
    done = subprocess.run([sys.executable, root / "tools" / "biterr.py", cases / "empty.dat", cases / "pattern.txt",
                           *arguments], capture_output=True, text=True)
    assert done.returncode == 1 and "empty" in done.stderr


def test_glitch_inside_a_run_counts_one():
    assert errors_of("glitch.dat") == 1


def test_flipped_bit_moved_edge_glitch_and_late_edge_count_four():
    # the flipped bit is also read past its window, and still counts once
    assert errors_of("four_errors.dat") == 4


def test_edges_outside_a_narrower_window_count():
    # six of clean.dat's transitions have their edge 45 or 175 ns late, outside 50 to 170 ns
    assert errors_of("clean.dat", window=(50e-9, 170e-9)) == 6


def test_inverted_stream_fails_alignment():
    with pytest.raises(biterr.CaptureError, match="no alignment"):
        errors_of("inverted.dat")


def test_capture_that_ends_early_fails():
    with pytest.raises(biterr.CaptureError, match="ends at"):
        errors_of("short.dat")


@pytest.mark.parametrize("name, message", [("nan.dat", "not finite"), ("backwards.dat", "backwards")])
def test_damaged_capture_fails(name, message):
    with pytest.raises(biterr.CaptureError, match=message):
        errors_of(name)


def test_window_longer_than_a_bit_fails():
    with pytest.raises(biterr.CaptureError, match="window"):
        errors_of("clean.dat", window=(20e-9, 170e-9))


def test_stretched_bits_move_the_later_windows():
    # bits 15, 30 and 44 of stretched.dat last a quarter bit longer
    pattern = biterr.read_pattern(cases / "pattern.txt")
    starts = [300e-9 + index * 147.5e-9 + 36.875e-9 * sum(index > stretched for stretched in (15, 30, 44))
              for index in range(len(pattern) + 1)]
    capture = biterr.read_trace(cases / "stretched.dat")
    assert biterr.count_errors(capture, pattern, starts, **timing) == 0
    # read on the uniform grid, eleven edges fall out of their windows
    assert errors_of("stretched.dat") == 11


def test_data_low_at_the_start_costs_the_first_bit():
    # the data rises in the first bit's window although the carrier stayed high
    assert errors_of("low_at_start.dat") == 1


def test_edge_nearer_the_next_window_costs_its_bit_and_a_stray():
    # bit 45's edge comes 185 ns late, past 180 ns and nearer to bit 46's window, which opens at 187.5 ns
    assert errors_of("very_late.dat") == 2
