#!/usr/bin/env python3
"""Power while receiving: the analog supplies of the whole circuit, then the logic alone in kit cells."""
import os
import re
import subprocess
import sys
from pathlib import Path

WINDOW = (4.5e-6, 6.5e-6)
LOGIC_INPUTS = ["slot_clk", "rst_n", "slot0", "dec1", "dec2", "dec3", "thr0", "thr1", "thr2", "thr3"]
LOGIC_PORTS = ["slot_clk", "rst_n", "slot0", "decision_0", "decision_1", "decision_2", "thr_0", "thr_1", "thr_2", "thr_3"]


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
    return float(found[0])


def analog_deck(root, header, netlist):
    prbs = (root / "benches" / "prbs.sp").read_text()
    circuit = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", prbs).replace("$ROOT", str(root))
    circuit = re.sub(r"(?im)^\.end\s*$", "", circuit)
    title, body = circuit.split("\n", 1)
    start, stop = WINDOW
    saves = " ".join(f"xdut.{net}" for net in ["lslot_clk_a", "lrst_n_a", "lslot0_a", "ldec1_a", "ldec2_a", "ldec3_a",
                                                "lthr0_a", "lthr1_a", "lthr2_a", "lthr3_a"])
    return f"""power bench, analog supplies of the whole circuit
.include {header}
.include {netlist}
{body}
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
wrdata logic_inputs.txt {saves}
.endc
.end
"""


def logic_deck(header, logic, kit_cells, inputs_file, vdd):
    columns = read_columns(inputs_file, len(LOGIC_INPUTS))
    sources = []
    for index, (name, port) in enumerate(zip(LOGIC_INPUTS, LOGIC_PORTS)):
        points = " ".join(f"{time:.4e} {value:.4f}" for time, value in edges(columns[index], vdd))
        sources.append(f"v{name} {port} 0 pwl({points})")
    ports = " ".join(LOGIC_PORTS)
    outputs = ["data", "cal_done"] + [f"trim{c}_{k}" for c in (1, 2, 3) for k in range(5)] + \
        [f"hold_{k}" for k in range(3)] + ["half"] + \
        [f"trim_{side}{c}_{k}" for c in (1, 2, 3) for side in ("pos", "neg") for k in range(5)]
    loads = "\n".join(f"c_{net} {net} 0 5f" for net in outputs)
    start, stop = WINDOW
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
save vdd#branch
tran 0.1n {stop * 1e6:.3f}u 0 0.5n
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


def read_columns(path, traces):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise BenchError(f"{path} is empty")
    result = [[] for _ in range(traces)]
    for number, row in enumerate(rows, 1):
        if len(row) != 2 * traces:
            raise BenchError(f"{path}:{number}: expected {2 * traces} columns")
        for trace in range(traces):
            result[trace].append((float(row[2 * trace]), float(row[2 * trace + 1])))
    return result


def main():
    try:
        root = Path.cwd()
        folder = Path(setting("DIR"))
        header, netlist = setting("HEADER"), setting("NETLIST")
        vdd, vdd_hv = float(setting("VDD")), float(setting("VDD_HV"))
        logic = root / "build" / "logic" / "demod_logic.spice"
        if not logic.exists():
            raise BenchError(f"{logic} is missing: run make logic")
        kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

        output = run(analog_deck(root, header, netlist), folder, "analog")
        analog_uw = -1e6 * (vdd * figure(output, "vdd_current") + vdd_hv * figure(output, "vdd_hv_current"))
        output = run(logic_deck(header, logic, kit_cells, folder / "logic_inputs.txt", vdd), folder, "logic")
        logic_uw = -1e6 * vdd * figure(output, "logic_current")
    except (BenchError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"analog_power_uw = {analog_uw:.2f}")
    print(f"logic_power_uw = {logic_uw:.2f}")
    print(f"power_uw = {analog_uw + logic_uw:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
