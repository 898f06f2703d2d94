#!/usr/bin/env python3
"""Power while receiving: the analog supplies of the whole circuit, then the logic alone in kit cells."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from prbs_timing import read_timing  # noqa: E402
from wrdata import CaptureError, read_traces  # noqa: E402

# two microseconds of reception, from the third bit of the pattern on
SKIP_BITS = 2.5
LENGTH = 2e-6
LOGIC_INPUTS = ["xdut.slot_clk", "xdut.rst_sync_n", "xdut.slot0", "xdut.dec1", "xdut.dec2", "xdut.dec3",
                "thr0", "thr1", "thr2", "thr3"]
LOGIC_PORTS = ["slot_clk", "rst_n", "slot0", "decision_0", "decision_1", "decision_2", "thr_0", "thr_1", "thr_2", "thr_3"]
LOGIC_OUTPUTS = (["data", "cal_done"] + [f"trim{c}_{k}" for c in (1, 2, 3) for k in range(5)]
                 + [f"hold_{k}" for k in range(3)] + ["half"]
                 + [f"trim_{side}{c}_{k}" for c in (1, 2, 3) for side in ("pos", "neg") for k in range(5)])


class BenchError(Exception):
    pass


def setting(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def run(deck_text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"ngspice failed on {name}.sp (exit {done.returncode}); see {name}.log")
    for line in done.stdout.splitlines():
        if re.search(r"(?i)\berror\b|failed", line):
            raise BenchError(f"{name}.sp: {line.strip()}")
    return done.stdout


def figure(output, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
    if len(found) != 1:
        raise BenchError(f"expected one value of {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[0]} is not finite")
    return value


def analog_deck(root, header, netlist, window):
    start, stop = window
    benches = root / "benches"
    saves = " ".join(LOGIC_INPUTS)
    # the drawn core comes extracted in the netlist; the schematic one only where it does not
    drawn = re.search(r"(?im)^\.subckt\s+jiaskdiff_core\b", Path(netlist).read_text())
    core = "" if drawn else f".include {root}/spice/core.spice"
    return f"""power bench, analog supplies of the whole circuit
.include {header}
.include {netlist}
.model demod_cosim d_cosim simulation="{root}/build/cosim/demod_cosim.so" delay=8n
.model demod_status d_cosim simulation="ivlng" sim_args=["{root}/build/cosim/demod_status"] delay=8n irreversible=2
{core}
.include {root}/spice/jiaskdiff.spice
.include {benches}/logic_cosim.spice
.include {benches}/prbs_bits.inc
.include {benches}/prbs_sources.inc

.control
set num_threads=1
option klu
* xspice bridges lower trtol to 1 by default, which made this run four times slower; keep the usual 7
set xtrtol=7
save vdd#branch vhv#branch {saves}
tran 0.1n {stop * 1e6:.3f}u 0 0.5n
meas tran i_vdd avg vdd#branch from={start} to={stop}
meas tran i_vhv avg vhv#branch from={start} to={stop}
echo "vdd_current = $&i_vdd"
echo "vdd_hv_current = $&i_vhv"
wrdata logic_inputs.txt {" ".join(f"v({net})" for net in LOGIC_INPUTS)}
.endc
.end
"""


def subckt_ports(path, name="demod_logic"):
    """Ports of a subcircuit, continuation lines included."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}")
    found = re.findall(rf"(?im)^\.subckt\s+{name}\b((?:.*)(?:\n\+.*)*)", text)
    if len(found) != 1:
        raise BenchError(f"{path}: expected one .subckt {name}, found {len(found)}")
    return found[0].replace("\n+", " ").split()


def logic_deck(header, logic, kit_cells, inputs_file, vdd, window):
    expected = LOGIC_PORTS + LOGIC_OUTPUTS + ["vdd", "vss"]
    if subckt_ports(logic) != expected:
        raise BenchError(f"{logic}: the ports of demod_logic are not, in order, {' '.join(expected)}")
    columns = read_traces(inputs_file, len(LOGIC_INPUTS))
    sources = []
    for samples, port in zip(columns, LOGIC_PORTS):
        points = " ".join(f"{time:.4e} {value:.4f}" for time, value in edges(samples, vdd))
        sources.append(f"v{port} {port} 0 pwl({points})")
    ports = " ".join(LOGIC_PORTS)
    outputs = LOGIC_OUTPUTS
    loads = "\n".join(f"c_{net} {net} 0 5f" for net in outputs)
    start, stop = window
    return f"""power bench, logic alone in kit cells
.include {header}
.include {kit_cells}
.include {logic}
vdd vdd 0 {vdd}
vss vss 0 0
xlogic {ports} {" ".join(outputs)} vdd vss demod_logic
{loads}
""" + "\n".join(sources) + f"""
.control
set num_threads=1
* KLU and a 2 ns step limit: 1 us of this deck took 147 s without them and 59 s with them, and the
* mean supply current moved by 0.2%
option klu
save vdd#branch
tran 0.1n {stop * 1e6:.3f}u 0 2n
meas tran i_logic avg vdd#branch from={start} to={stop}
echo "logic_current = $&i_logic"
.endc
.end
"""


def edges(samples, vdd, ramp=0.3e-9):
    """The recorded logic level as clean edges of the buffers' own ramp; every sample a breakpoint would take hours."""
    level = samples[0][1] > vdd / 2
    points = [(0.0, vdd * level)]
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        now = v1 > vdd / 2
        if now != level:
            crossing = t0 + (t1 - t0) * (vdd / 2 - v0) / (v1 - v0)
            if crossing - ramp / 2 > points[-1][0]:
                points += [(crossing - ramp / 2, vdd * level), (crossing + ramp / 2, vdd * now)]
            level = now
    points.append((samples[-1][0], vdd * level))
    return points


def powers(analog_output, logic_output, vdd, vdd_hv):
    """Power in uW from the supply currents that the decks print, which flow into the sources and so are negative."""
    analog = -1e6 * (vdd * figure(analog_output, "vdd_current") + vdd_hv * figure(analog_output, "vdd_hv_current"))
    logic = -1e6 * vdd * figure(logic_output, "logic_current")
    return {"analog_power_uw": analog, "logic_power_uw": logic, "power_uw": analog + logic}


def main():
    try:
        root = Path.cwd()
        folder = Path(setting("DIR"))
        header, netlist = setting("HEADER"), setting("NETLIST")
        vdd, vdd_hv = float(setting("VDD")), float(setting("VDD_HV"))
        timing = read_timing(root / "benches" / "prbs_timing.txt")
        first = timing["start"] + SKIP_BITS * timing["period"]
        window = (first, first + LENGTH)
        logic_netlist = root / "build" / "logic" / "demod_logic.spice"
        if not logic_netlist.exists():
            raise BenchError(f"{logic_netlist} is missing: run make logic")
        kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

        analog = run(analog_deck(root, header, netlist, window), folder, "analog")
        logic = run(logic_deck(header, logic_netlist, kit_cells, folder / "logic_inputs.txt", vdd, window), folder, "logic")
        figures = powers(analog, logic, vdd, vdd_hv)
    except (BenchError, CaptureError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
