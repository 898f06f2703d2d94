import math
import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "benches"))
import model_comparator as mc  # noqa: E402

cases = root / "tests" / "cases" / "model_comparator"
VDD = 1.8


def trips_of(name):
    found = mc.decisions((cases / name).read_text(), VDD)
    return {condition: mc.trip_point(found[condition], condition) for condition in mc.CONDITIONS}


def test_known_trip_points_and_model_figures():
    # written for trip points of 1.0, 31.0, -29.0 and 2.875 mV: an LSB of 3.75 mV and a half unit of 0.5
    trips = trips_of("known.log")
    assert trips["zero"] == pytest.approx(1.0e-3, abs=mc.RESOLUTION / 2)
    assert trips["plus8"] == pytest.approx(31.0e-3, abs=mc.RESOLUTION / 2)
    assert trips["minus8"] == pytest.approx(-29.0e-3, abs=mc.RESOLUTION / 2)
    figures = mc.trip_figures(trips)
    assert figures["offset_v"] == pytest.approx(1.0e-3, abs=mc.RESOLUTION / 2)
    assert figures["lsb_v"] == pytest.approx(3.75e-3, abs=5e-6)
    assert figures["lsb_pos_v"] == pytest.approx(3.75e-3, abs=1e-5)
    assert figures["lsb_neg_v"] == pytest.approx(3.75e-3, abs=1e-5)
    assert figures["half_unit"] == pytest.approx(0.5, abs=0.02)


def test_swapped_trim_codes_give_a_negative_lsb():
    trips = trips_of("known.log")
    trips["plus8"], trips["minus8"] = trips["minus8"], trips["plus8"]
    figures = mc.trip_figures(trips)
    assert figures["lsb_v"] == pytest.approx(-3.75e-3, abs=5e-6)
    assert figures["half_unit"] == pytest.approx(-0.5, abs=0.02)


def test_search_reaches_the_resolution():
    assert 2 * mc.SPAN / 2 ** mc.STEPS <= mc.RESOLUTION


def test_trim_codes_drive_the_named_bits():
    assert mc.trim_levels("plus8", VDD) == {**{net: 0 for net in mc.TRIMS}, "tp3": VDD}
    assert mc.trim_levels("minus8", VDD) == {**{net: 0 for net in mc.TRIMS}, "tn3": VDD}
    assert mc.trim_levels("half", VDD) == {**{net: 0 for net in mc.TRIMS}, "half": VDD}
    assert "alter @vtp3[dc] = 1.8" in mc.search("plus8", VDD)
    assert "alter @vtn3[dc] = 1.8" in mc.search("minus8", VDD)


@pytest.mark.parametrize("name, reason", [
    ("not_monotonic.log", "not monotonic"),
    ("outside.log", "outside"),
    ("undecided.log", "neither 0 nor 1"),
    ("nan_level.log", "not finite"),
    ("garbled.log", "no numbers"),
    ("truncated.log", "did not finish|fewer than a full search"),
])
def test_bad_records_fail(name, reason):
    with pytest.raises(mc.ComparatorError, match=reason):
        trips_of(name)


def test_empty_output_fails():
    with pytest.raises(mc.ComparatorError, match="did not finish"):
        mc.decisions("", VDD)


def test_missing_condition_fails():
    with pytest.raises(mc.ComparatorError, match="fewer than a full search"):
        mc.trip_point([], "zero")


def test_coarse_bracket_fails():
    points = [(-mc.SPAN, False), (mc.SPAN, True)] + [(-1e-3, False)] * mc.STEPS + [(-1e-3, False), (1e-3, True)]
    with pytest.raises(mc.ComparatorError, match="bracketed"):
        mc.trip_point(points, "zero")


def test_white_and_flicker_noise():
    white = mc.traces(cases / "noise_white.txt", 1)[0]
    assert mc.integrated_noise(white, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-6)
    assert mc.integrated_noise(white, 2.5e8) == pytest.approx(10e-9 * math.sqrt(2.5e8 - 1e3), rel=1e-6)
    flicker = mc.traces(cases / "noise_flicker.txt", 1)[0]
    assert mc.integrated_noise(flicker, 1e6) == pytest.approx(1e-6 * math.sqrt(1e3 * math.log(1e3)), rel=1e-6)


@pytest.mark.parametrize("upper", [5e2, 1e11])
def test_bandwidth_outside_the_sweep_fails(upper):
    with pytest.raises(mc.ComparatorError, match="outside the noise sweep"):
        mc.integrated_noise(mc.traces(cases / "noise_white.txt", 1)[0], upper)


def test_negative_density_fails():
    with pytest.raises(mc.ComparatorError, match="not positive"):
        mc.integrated_noise(mc.traces(cases / "noise_negative.txt", 1)[0], 1e9)


def test_missing_spectrum_fails():
    with pytest.raises(mc.ComparatorError):
        mc.traces(cases / "no_such_file.txt", 1)


def test_integration_time():
    lat, xp, xn = mc.traces(cases / "integration.txt", 3)
    assert mc.integration_time(lat, xp, xn, VDD, 0.9) == pytest.approx(0.6e-9, abs=1e-12)
    assert mc.integration_time(lat, xn, xp, VDD, 0.9) == pytest.approx(0.6e-9, abs=1e-12)
    assert mc.integration_time(lat, xp, xn, VDD, 0.45) == pytest.approx(0.3e-9, abs=1e-12)


def test_falling_strobe_fails():
    lat, xp, xn = mc.traces(cases / "integration_falling.txt", 3)
    with pytest.raises(mc.ComparatorError, match="no rise"):
        mc.integration_time(lat, xp, xn, VDD, 0.9)


def test_threshold_parse():
    assert mc.cross_threshold("cross_vth = 0.901431\nnoise_done\n") == pytest.approx(0.901431)
    for text in ["cross_vth = 0.9\n", "cross_vth = nan\nnoise_done\n", "cross_vth = x1\nnoise_done\n", ""]:
        with pytest.raises(mc.ComparatorError):
            mc.cross_threshold(text)


def test_header_switches_mismatch_and_seed():
    text = (cases / "header.spice").read_text()
    nominal = mc.corner_header(text, None)
    assert ".param MC_MM_SWITCH=0" in nominal and "seed" not in nominal
    sample = mc.corner_header(text, 12)
    assert ".param MC_MM_SWITCH=1" in sample
    assert sample.count("seed") == 1 and ".option seed=12" in sample
    assert mc.corner_header(mc.corner_header(text, 12), None) == nominal


def test_header_without_mismatch_switch_fails():
    with pytest.raises(mc.ComparatorError, match="MC_MM_SWITCH"):
        mc.corner_header(".temp 27\n.option seed=1\n", 3)


def test_noise_deck_copies_the_pair_on_new_nodes():
    deck = mc.noise_deck("header.spice", (cases / "netlist.spice").read_text(), VDD, 0.9)
    assert "xpair_p dp gp tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3" in deck
    assert "xpair_n dn gn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.5 w=3" in deck
    assert "xtail tail vdd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as=" in deck
    assert "@m.xcross.msky130_fd_pr__nfet_01v8[vth]" in deck


def test_netlist_without_the_pair_fails():
    with pytest.raises(mc.ComparatorError, match="no device XMinn"):
        mc.noise_deck("header.spice", (cases / "netlist_no_pair.spice").read_text(), VDD, 0.9)
    with pytest.raises(mc.ComparatorError, match="no complete subcircuit"):
        mc.noise_deck("header.spice", "* nothing\n", VDD, 0.9)
