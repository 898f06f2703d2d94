import math
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "tools"))
import model_figures as mf  # noqa: E402
from wrdata import CaptureError  # noqa: E402

cases = root / "tests" / "cases" / "model"


def square(period, high, rise_at, count, step=1e-10):
    """A 0/high square wave rising at rise_at + k * period, linear edges of one step."""
    samples, time = [], 0.0
    while time < count * period:
        phase = (time - rise_at) % period
        samples.append((time, high if phase < period / 2 else 0.0))
        time += step
    return samples


def two_pole_response(tau1, tau2, frequency):
    s = 2j * math.pi * frequency
    return 1 / ((1 + s * tau1) * (1 + s * tau2))


def test_crossings_rising_and_falling():
    trace = [(0.0, 0.0), (1.0, 1.0), (2.0, 0.0)]
    assert mf.crossing_times(trace, 0.25, True) == pytest.approx([0.25])
    assert mf.crossing_times(trace, 0.25, False) == pytest.approx([1.75])


def test_slot_starts_number_from_slot0():
    clk = square(100e-9, 1.8, 10e-9, 6)
    slot0 = [(0.0, 0.0), (212e-9, 0.0), (212.1e-9, 1.8), (300e-9, 1.8), (300.1e-9, 0.0), (600e-9, 0.0)]
    starts = mf.slot_starts(clk, slot0, 0.9, 0.0, 600e-9)
    assert starts[0][0] == pytest.approx(210e-9, abs=2e-10)
    assert [slot for _, slot in starts[:5]] == [0, 1, 2, 3, 0]
    assert starts[1][0] - starts[0][0] == pytest.approx(50e-9, abs=2e-10)


def test_slot_starts_without_slot0_fail():
    clk = square(100e-9, 1.8, 10e-9, 4)
    with pytest.raises(CaptureError):
        mf.slot_starts(clk, [(0.0, 0.0), (400e-9, 0.0)], 0.9, 0.0, 400e-9)


def test_place_gives_slot_and_delay():
    starts = [(100e-9, 0), (150e-9, 1), (200e-9, 2)]
    assert mf.place(163e-9, starts, 50e-9) == (1, pytest.approx(13e-9))
    with pytest.raises(CaptureError):
        mf.place(90e-9, starts, 50e-9)
    with pytest.raises(CaptureError):
        mf.place(196e-9, starts, 50e-9)


@pytest.mark.parametrize("tau1, tau2", [(12e-9, 5e-9), (5e-9, 12e-9), (20e-9, 2e-9)])
def test_two_poles_recover_time_constants(tau1, tau2):
    response = (1.0, two_pole_response(tau1, tau2, 5e6))
    slow, fast = mf.two_poles(response, 5e6)
    assert slow == pytest.approx(max(tau1, tau2), rel=1e-6)
    assert fast == pytest.approx(min(tau1, tau2), rel=1e-6)


def test_two_poles_scale_with_dc_gain():
    response = (0.3, 0.3 * two_pole_response(10e-9, 4e-9, 8e6))
    assert mf.two_poles(response, 8e6) == (pytest.approx(10e-9), pytest.approx(4e-9))


def test_two_poles_reject_a_lead_or_complex_pair():
    with pytest.raises(CaptureError):
        mf.two_poles((1.0, 1 / (1 - 2j * math.pi * 5e6 * 10e-9)), 5e6)
    omega = 2 * math.pi * 5e6
    resonant = 1 / (1 - (omega * 40e-9) ** 2 + 1j * omega * 10e-9)
    with pytest.raises(CaptureError):
        mf.two_poles((1.0, resonant), 5e6)


def test_upper_bound_known_answers():
    # no error in n bits: 1 - 0.05 ** (1 / n); one error in 1000: 4.74e-3 (Clopper-Pearson tables)
    assert mf.upper_bound(0, 1_000_000) == pytest.approx(1 - 0.05 ** 1e-6, rel=1e-4)
    assert mf.upper_bound(1, 1000) == pytest.approx(4.74e-3, rel=2e-3)
    assert mf.upper_bound(10, 1000) > mf.upper_bound(1, 1000) > 1e-3


def test_upper_bound_rejects_impossible_counts():
    with pytest.raises(ValueError):
        mf.upper_bound(5, 0)
    with pytest.raises(ValueError):
        mf.upper_bound(11, 10)
    with pytest.raises(ValueError):
        mf.upper_bound(-1, 10)


def test_read_strobes():
    times, inputs = mf.read_strobes(cases / "strobes.txt")
    assert times[0] == pytest.approx([1.0e-7, 2.5e-7])
    assert inputs[1] == pytest.approx([-1.0e-3, -2.0e-3])
    assert inputs[2] == pytest.approx([5.0e-4, 1.5e-3])


@pytest.mark.parametrize("name", ["strobes_garbled.txt", "strobes_backwards.txt", "absent.txt"])
def test_read_strobes_fails_on_bad_input(name):
    with pytest.raises(CaptureError):
        mf.read_strobes(cases / name)


def test_held_samples_hold_the_input_before_the_strobe():
    samples = mf.held_samples([1e-7, 2e-7], [3e-3, -1e-3])
    assert samples == [(pytest.approx(0.99e-7), 3e-3), (1e-7, 3e-3), (pytest.approx(1.99e-7), -1e-3), (2e-7, -1e-3)]


def test_data_samples_make_steep_edges():
    samples = mf.data_samples(cases / "data.txt", 1e-6)
    assert samples[0] == (0.0, 1.0)
    assert samples[-1] == (1e-6, 1.0)
    falls = mf.crossing_times(samples, 0.5, False)
    rises = mf.crossing_times(samples, 0.5, True)
    assert falls == pytest.approx([2e-7], abs=1e-12)
    assert rises == pytest.approx([5e-7], abs=1e-12)


@pytest.mark.parametrize("name", ["data_late_start.txt", "data_garbled.txt", "absent.txt"])
def test_data_samples_fail_on_bad_input(name):
    with pytest.raises(CaptureError):
        mf.data_samples(cases / name, 1e-6)


def test_read_bits():
    assert mf.read_bits(cases / "bits.txt") == [0, 1, 1, 0, 1, 0, 0, 1]
    with pytest.raises(CaptureError):
        mf.read_bits(cases / "bits_garbled.txt")


def test_spread_is_the_sample_deviation():
    mean, deviation = mf.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert deviation == pytest.approx(math.sqrt(14 / 3))
    with pytest.raises(ValueError):
        mf.spread([1.0])
