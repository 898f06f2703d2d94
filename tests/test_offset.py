import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset  # noqa: E402

VDD = 1.8
STAGES = "offset_stage 1.2e-06 1.1e-06 1.5e-06 3.0e-06 3.2e-06 4.5e-06"


def strobe_lines(channel, calibration, idle, residual, raw):
    lines = [f"offset_strobe {channel} 1.0e-06 {calibration} 1.8"]
    lines.append(f"offset_strobe {channel} 1.45e-06 {idle} 0")
    lines += [f"offset_strobe {channel} {2.0e-06 + 1e-8 * n} {value} {VDD * high}" for n, (value, high) in enumerate(residual)]
    lines += [f"offset_strobe {channel} {3.5e-06 + 1e-8 * n} {value} {VDD * high}" for n, (value, high) in enumerate(raw)]
    return lines


def log_text(codes="16 20 12", residual=None, raw=None):
    residual = residual or [(-0.012, 0), (-0.008, 1), (-0.0095, 0), (-0.0090, 1)]
    raw = raw or [(-0.020, 0), (-0.006, 1), (-0.0150, 0), (-0.0140, 1)]
    lines = [f"offset_code = {codes}", STAGES]
    for channel in (1, 2, 3):
        lines += strobe_lines(channel, -0.011, -0.010, residual, raw)
    lines.append("offset_done")
    return "\n".join(lines) + "\n"


def test_trip_points_relative_to_idle():
    channels, failures = offset.results(log_text(), VDD, "log")
    assert failures == []
    entry = channels[1]
    assert entry["residual"] == pytest.approx(0.00075)
    assert entry["residual_bracket"] == pytest.approx(0.0005)
    assert entry["raw"] == pytest.approx(-0.0045)
    assert entry["state_diff"] == pytest.approx(0.001)


def test_non_monotonic_decisions_fail():
    residual = [(-0.012, 1), (-0.008, 0), (-0.0095, 0), (-0.0090, 1)]
    _, failures = offset.results(log_text(residual=residual), VDD, "log")
    assert any("not monotonic" in failure for failure in failures)


def test_overlap_within_band_gives_midpoint_and_negative_bracket():
    # 0 at -8.8 mV above a 1 at -9.2 mV: an overlap of 0.4 mV, inside the 0.5 mV band
    residual = [(-0.012, 0), (-0.0088, 0), (-0.0092, 1), (-0.0060, 1)]
    channels, failures = offset.results(log_text(residual=residual), VDD, "log")
    assert failures == []
    assert channels[1]["residual"] == pytest.approx(0.001)
    assert channels[1]["residual_bracket"] == pytest.approx(-0.0004)


def test_overlap_beyond_band_fails():
    residual = [(-0.012, 0), (-0.0086, 0), (-0.0092, 1), (-0.0060, 1)]
    _, failures = offset.results(log_text(residual=residual), VDD, "log")
    assert any("not monotonic" in failure for failure in failures)


def test_decision_that_never_flips_fails():
    residual = [(-0.002, 0), (0.004, 0)]
    _, failures = offset.results(log_text(residual=residual), VDD, "log")
    assert any("outside the searched range" in failure for failure in failures)


def test_code_at_end_of_range_is_measured_not_refused():
    # a code of 0 or 31 may still trim the channel; its trip point is measured and code_margin shows 0
    channels, failures = offset.results(log_text(codes="31 20 0"), VDD, "log")
    assert failures == []
    assert [channels[c]["code"] for c in (1, 2, 3)] == [31, 20, 0]
    assert channels[1]["residual"] == pytest.approx(0.00075)


def test_undecided_level_stops_the_bench():
    text = log_text().replace("offset_strobe 2 1.45e-06 -0.01 0", "offset_strobe 2 1.45e-06 -0.01 0.9")
    with pytest.raises(offset.BenchError, match="neither 0 nor 1"):
        offset.results(text, VDD, "log")


def test_missing_stage_stops_the_bench():
    text = log_text().replace(STAGES, STAGES.replace("3.0e-06", "-1"))
    with pytest.raises(offset.BenchError, match="raw trim"):
        offset.results(text, VDD, "log")


def test_icarus_time_reversal_is_no_error():
    assert not offset.ERROR.search("Error: time reversal (2.9e-06->2.8e-06) in Icarus Shim VPI!")
    assert offset.ERROR.search("Error: measure  strobe  when(WHEN) : out of interval")


def test_residual_only_run_has_no_raw_stage():
    # no raw stage: the residual search runs to the end of the searches and no raw figure is made
    stages = "offset_stage 1.2e-06 1.1e-06 1.5e-06 -1 -1 3.2e-06"
    text = log_text(raw=[(-0.020, 0)]).replace(STAGES, stages)
    channels, failures = offset.results(text, VDD, "log", residual_only=True)
    assert failures == []
    assert channels[2]["residual"] == pytest.approx(0.00075)
    assert "raw" not in channels[2]


def test_residual_only_run_still_needs_its_end():
    stages = "offset_stage 1.2e-06 1.1e-06 1.5e-06 -1 -1 -1"
    with pytest.raises(offset.BenchError, match="end of the searches"):
        offset.results(log_text().replace(STAGES, stages), VDD, "log", residual_only=True)
