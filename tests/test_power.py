import sys
from pathlib import Path

import pytest

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "benches"))
import power  # noqa: E402
from wrdata import CaptureError  # noqa: E402

cases = root / "tests" / "cases" / "power"


def test_known_powers():
    # 1.8 V at 20 uA and 3.3 V at 10 uA, then the logic's 1.8 V at 10 uA
    figures = power.powers((cases / "analog.log").read_text(), (cases / "logic.log").read_text(), 1.8, 3.3)
    assert figures["analog_power_uw"] == pytest.approx(69.0, abs=0.01)
    assert figures["logic_power_uw"] == pytest.approx(18.0, abs=0.01)
    assert figures["power_uw"] == pytest.approx(87.0, abs=0.01)


@pytest.mark.parametrize("name", ["analog_nan.log", "analog_garbled.log", "analog_short.log"])
def test_bad_analog_output_fails(name):
    with pytest.raises(power.BenchError):
        power.powers((cases / name).read_text(), (cases / "logic.log").read_text(), 1.8, 3.3)


def test_repeated_figure_fails():
    text = (cases / "analog.log").read_text()
    with pytest.raises(power.BenchError):
        power.powers(text + text, (cases / "logic.log").read_text(), 1.8, 3.3)


def test_logic_deck_drives_each_port_with_the_recorded_edges():
    deck = power.logic_deck("header.spice", cases / "logic_ports.spice", "cells.spice", cases / "logic_inputs.txt", 1.8, (10e-9, 50e-9))
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("v") and "pwl(" in line}
    assert sorted(sources) == sorted(f"v{port}" for port in power.LOGIC_PORTS)
    # trace 1 (slot_clk) rises at 10.1 ns and falls at 20.1 ns; trace 2 (rst_n) rises at 20.1 ns
    assert "9.9500e-09 0.0000 1.0250e-08 1.8000" in sources["vslot_clk"]
    assert "1.9950e-08 1.8000 2.0250e-08 0.0000" in sources["vslot_clk"]
    assert "1.9950e-08 0.0000 2.0250e-08 1.8000" in sources["vrst_n"]
    assert "meas tran i_logic avg vdd#branch from=1e-08 to=5e-08" in deck


@pytest.mark.parametrize("name", ["logic_inputs_nan.txt", "logic_inputs_short.txt", "logic_inputs_garbled.txt",
                                  "no_such_file.txt"])
def test_bad_logic_inputs_fail(name):
    with pytest.raises(CaptureError):
        power.logic_deck("header.spice", cases / "logic_ports.spice", "cells.spice", cases / name, 1.8, (10e-9, 50e-9))


def test_logic_netlist_with_ports_out_of_order_fails():
    with pytest.raises(power.BenchError, match="ports of demod_logic"):
        power.logic_deck("header.spice", cases / "logic_ports_swapped.spice", "cells.spice", cases / "logic_inputs.txt",
                         1.8, (10e-9, 50e-9))


def test_views_and_instance_agree_on_the_ports():
    # the d_cosim view, the synthesised netlist (checked by the bench) and the instance in the top level
    expected = power.LOGIC_PORTS + power.LOGIC_OUTPUTS + ["vdd", "vss"]
    assert power.subckt_ports(root / "benches" / "logic_cosim.spice") == expected
    text = (root / "spice" / "jiaskdiff.spice").read_text().replace("\n+", " ")
    instance = next(line.split() for line in text.splitlines() if line.startswith("xlogic "))
    assert instance[-1] == "demod_logic" and len(instance) == len(expected) + 2
    nets = dict(zip(expected, instance[1:-1]))
    assert [nets[port] for port in ("rst_n", "decision_0", "data", "hold_0", "trim_pos1_0", "trim_neg3_4", "vss")] == \
        ["rst_sync_n", "dec1", "data", "hold1", "tp1_0", "tn3_4", "vss"]
