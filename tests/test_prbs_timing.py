import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tools"))
from prbs_timing import bit_starts, read_timing  # noqa: E402
from wrdata import CaptureError  # noqa: E402

cases = root / "tests" / "cases"


def test_known_timing_and_stretched_starts():
    timing = read_timing(cases / "prbs_idle" / "timing.txt")
    assert timing["pattern"] == cases / "prbs_idle" / "pattern.txt"
    assert timing["stretched"] == [5, 16]
    starts = bit_starts(timing, 21)
    assert starts[5] == pytest.approx(300e-9 + 5 * 147.5e-9)
    assert starts[6] == pytest.approx(300e-9 + 6 * 147.5e-9 + 36.875e-9)
    assert starts[17] == pytest.approx(300e-9 + 17 * 147.5e-9 + 2 * 36.875e-9)
    assert len(starts) == 22


@pytest.mark.parametrize("change", [
    ("stretched = 5 16", "stretched = 5 x"),
    ("window_late = 1.800000e-07", "window_late = 3.000000e-07"),
    ("slot = 3.687500e-08\n", ""),
    ("stop = ", "stop = nan #"),
    ("period = ", "period "),
    ("start = 3.000000e-07", "start = 3.000000e-07\nstart = 1e-7"),
])
def test_bad_timing_fails(tmp_path, change):
    text = (cases / "prbs_idle" / "timing.txt").read_text()
    assert change[0] in text
    (tmp_path / "timing.txt").write_text(text.replace(change[0], change[1]))
    with pytest.raises(CaptureError):
        read_timing(tmp_path / "timing.txt")
