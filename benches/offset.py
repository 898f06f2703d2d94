#!/usr/bin/env python3
"""Comparator offset: the logic's trim search, then each channel's trip point in reception, in one transient."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "offset.sp"
LOGIC_MODEL = ROOT / "build" / "cosim" / "offset_bench"
LOGIC_MODEL_RESIDUAL = ROOT / "build" / "cosim" / "offset_bench_residual"
CORE = ROOT / "spice" / "core.spice"
CARRIER = ROOT / "benches" / "offset_carrier.inc"
FOLLOWER_SOURCE = ROOT / "benches" / "offset_follower.inc"
PHASE_GEN = ROOT / "build" / "xschem" / "phase_gen.spice"
CHANNELS = (1, 2, 3)
AMP_DEFAULT = 2.0

# carrier step of one controller code, V peak
DSTEP = 1e-3

# the follower as a source for the core alone: level, gain, output resistance and 27.12 MHz ripple at tt and 2.0 V
FOLLOWER = {"venv_mean": 0.80, "gain": 0.17, "venv_rout": 23e3, "ripple": 49e-3, "ripple_phase": 2.70}

# a channel's first strobes after its hold ends still carry the hold's charge
SETTLE = 150e-9

# decisions may overlap by this much near the trip point (the comparator's resolution in the transient);
# a wider overlap fails the run
OVERLAP = 0.5e-3

# Icarus may run a fraction of a step ahead when ngspice rejects a step; the shim says so, and that is no failure
REVERSAL = r"Error: time reversal \([^)]*\) in Icarus Shim VPI!"
ERROR = re.compile(rf"^\s*(?!{REVERSAL})((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters|"
                   r"could not find a valid modelname|Icarus shim failed", re.M)


class BenchError(Exception):
    pass


def number(name, default=None, low=None, high=None):
    text = os.environ.get(name)
    if text is None:
        if default is None:
            raise BenchError(f"{name} is not set")
        return default
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{name} = {text!r} is not a number") from None
    if (low is not None and value < low) or (high is not None and value > high):
        raise BenchError(f"{name} = {value} is outside {low} to {high}")
    return value


def existing_file(name):
    text = os.environ.get(name)
    if not text:
        raise BenchError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise BenchError(f"{name} = {text} is not a file")
    return path.resolve()


def defines(path, cell):
    return re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", path.read_text(errors="replace")) is not None


def kit_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, and the configuration gives no kit cells for the buffers")
    path = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path


def settings(core_alone, residual_only):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = LOGIC_MODEL_RESIDUAL if residual_only else LOGIC_MODEL
    if not model.is_file():
        raise BenchError(f"{model} is missing; run 'make offset_bench'")
    header = existing_file("SIGNOFF_HEADER")
    netlist = existing_file("SIGNOFF_NETLIST")
    includes = [header, netlist]
    if not defines(netlist, "sky130_fd_sc_hd__buf_1") and "sky130_fd_sc_hd.spice" not in header.read_text():
        includes.append(kit_cells())
    if core_alone:
        if not defines(netlist, "jiaskdiff_core"):
            raise BenchError(f"{netlist} holds no jiaskdiff_core")
        if not defines(netlist, "phase_gen"):
            if not PHASE_GEN.is_file():
                raise BenchError(f"{PHASE_GEN} is missing; run 'make netlists'")
            includes.append(PHASE_GEN)
        includes.append(FOLLOWER_SOURCE)
    else:
        includes += [CORE, CARRIER]
    return {
        "dir": folder,
        "includes": includes,
        "vdd": number("SIGNOFF_VDD", low=1.0, high=2.5),
        "amp": number("SIGNOFF_AMP", default=AMP_DEFAULT, low=0.5, high=5.0),
        "model": model,
    }


def settings_file(setup):
    lines = [f'.include "{path}"' for path in setup["includes"]]
    lines.append(f".param amp={setup['amp']} dstep={DSTEP}")
    lines.append(".param " + " ".join(f"{name}={value}" for name, value in FOLLOWER.items()))
    return "\n".join(lines) + "\n"


def simulate(setup):
    folder = setup["dir"]
    (folder / "offset_settings.inc").write_text(settings_file(setup))
    link = folder / "offset_bench"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(setup["model"])
    log = folder / "offset.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(DECK)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    if found := ERROR.search(text):
        raise BenchError(f"ngspice reported '{found.group(0).strip()}'; see {log}")
    if found := re.search(r"^offset_failed (.*)$", text, re.M):
        raise BenchError(f"a measure failed: {found.group(1)}; see {log}")
    if not re.search(r"^offset_done\s*$", text, re.M):
        raise BenchError(f"the deck did not finish; see {log}")
    return text, after.ru_utime - before.ru_utime


def values(text, key, count, log):
    found = re.findall(rf"^{key}\s+(.*)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one '{key}' line, found {len(found)}; see {log}")
    fields = found[0].split()
    if len(fields) != count:
        raise BenchError(f"'{key}' has {len(fields)} fields, not {count}; see {log}")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"'{key}' holds no numbers: {found[0]}; see {log}") from None


def strobes(text, vdd, log):
    found = {channel: [] for channel in CHANNELS}
    for line in re.findall(r"^offset_strobe\s+(.*)$", text, re.M):
        fields = line.split()
        try:
            channel, time, signal, level = int(fields[0]), float(fields[1]), float(fields[2]), float(fields[3])
        except (ValueError, IndexError):
            raise BenchError(f"unparsed strobe line '{line}'; see {log}") from None
        if channel not in found or not math.isfinite(signal) or abs(signal) > 1 or not math.isfinite(level):
            raise BenchError(f"strobe line '{line}' has no channel or no input; see {log}")
        if 0.1 * vdd < level < 0.9 * vdd or level < -0.1 * vdd or level > 1.1 * vdd:
            raise BenchError(f"channel {channel} decision at {time * 1e9:.1f} ns is {level:.3f} V, "
                             f"neither 0 nor 1; see {log}")
        found[channel].append((time, signal, level > vdd / 2))
    return found


def last_before(points, limit, channel, what, log):
    chosen = [point for point in points if point[0] < limit]
    if not chosen:
        raise BenchError(f"channel {channel} has no strobe for the {what}; see {log}")
    return chosen[-1][1]


def trip(points, start, stop):
    """Trip point and bracket from the strobes in a stage, or the reason there is none."""
    chosen = [point for point in points if start <= point[0] < stop]
    below = [signal for _, signal, high in chosen if not high]
    above = [signal for _, signal, high in chosen if high]
    if not below or not above:
        return None, None, (f"the decision never flipped over {len(chosen)} strobes, "
                            f"so the trip point lies outside the searched range")
    if max(below) - min(above) > OVERLAP:
        return None, None, (f"decisions are not monotonic in the input: 0 at up to {max(below) * 1e3:.3f} mV, "
                            f"1 from {min(above) * 1e3:.3f} mV")
    # a negative bracket is an overlap within OVERLAP
    return (max(below) + min(above)) / 2, min(above) - max(below), None


def results(text, vdd, log, residual_only=False):
    codes = [int(value) for value in values(text, "offset_code =", 3, log)]
    t_cal, t_hold, t_active, t_raw, t_rawstart, t_done = values(text, "offset_stage", 6, log)
    stages = [("cal_done", t_cal), ("first hold release", t_hold), ("search start", t_active),
              ("raw trim", t_raw), ("raw search start", t_rawstart), ("end of the searches", t_done)]
    if residual_only:
        stages = [stage for stage in stages if not stage[0].startswith("raw")]
        t_raw = t_done
    for name, value in stages:
        if value <= 0:
            raise BenchError(f"no {name} in the run; see {log}")
    found = strobes(text, vdd, log)
    channels = {}
    failures = []
    for channel, code in zip(CHANNELS, codes):
        if not 0 <= code <= 31:
            raise BenchError(f"channel {channel} trim code {code} is not a 5-bit code; see {log}")
        points = found[channel]
        idle_cal = last_before(points, t_hold, channel, "calibration", log)
        idle = last_before(points, t_active, channel, "idle input in reception", log)
        entry = {"code": code, "idle": idle, "state_diff": idle - idle_cal}
        searches = [("residual", t_cal + SETTLE, t_raw, "after trim"), ("raw", t_rawstart, float("inf"), "before trim")]
        for key, start, stop, what in searches[:1] if residual_only else searches:
            value, width, reason = trip(points, start, stop)
            if reason:
                failures.append(f"channel {channel} {what}: {reason}")
            entry[key] = None if value is None else value - idle
            entry[f"{key}_bracket"] = width
        channels[channel] = entry
    return channels, failures


def worst(channels, key):
    return max((entry[key] for entry in channels.values()), key=abs)


def millivolts(value):
    return "none" if value is None else f"{value * 1e3:.4f} mV"


def report(channels, cpu, path):
    lines = [f"ngspice cpu {cpu:.1f} s"]
    for channel, entry in channels.items():
        lines.append(f"channel {channel}: code {entry['code']}, idle input {millivolts(entry['idle'])}, "
                     f"state difference {millivolts(entry['state_diff'])}, residual {millivolts(entry['residual'])} "
                     f"(bracket {millivolts(entry['residual_bracket'])}), raw {millivolts(entry.get('raw'))} "
                     f"(bracket {millivolts(entry.get('raw_bracket'))})")
    path.write_text("\n".join(lines) + "\n")
    for line in lines:
        print(f"# {line}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core-alone", action="store_true",
                        help="the core without env_det, venv from a source with the follower's resistance and ripple")
    parser.add_argument("--residual-only", action="store_true",
                        help="end after the residual search: no raw search, no raw figures and no LSB")
    arguments = parser.parse_args()
    try:
        setup = settings(arguments.core_alone, arguments.residual_only)
        text, cpu = simulate(setup)
        log = setup["dir"] / "offset.log"
        channels, failures = results(text, setup["vdd"], log, arguments.residual_only)
    except BenchError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    report(channels, cpu, setup["dir"] / "offset_summary.txt")
    if failures:
        for failure in failures:
            print(f"offset.py: {failure}; see {log}", file=sys.stderr)
        return 1

    for channel, entry in channels.items():
        print(f"residual{channel}_mv = {entry['residual'] * 1e3:.4f}")
    print(f"residual_mv = {worst(channels, 'residual') * 1e3:.4f}")
    print(f"state_diff_mv = {worst(channels, 'state_diff') * 1e3:.4f}")
    print(f"code_margin = {min(min(entry['code'], 31 - entry['code']) for entry in channels.values())}")
    print(f"bracket_mv = {max(entry['residual_bracket'] for entry in channels.values()) * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    if arguments.residual_only:
        return 0

    # the half unit acts with the trim, so reception trips at raw + (t + 1/2) LSB
    weights = {channel: entry["code"] - 16 + 0.5 for channel, entry in channels.items()}
    lsb = sum(weights[c] * (channels[c]["residual"] - channels[c]["raw"]) for c in CHANNELS) / \
        sum(weight ** 2 for weight in weights.values())

    for channel, entry in channels.items():
        print(f"raw{channel}_mv = {entry['raw'] * 1e3:.4f}")
    print(f"raw_mv = {worst(channels, 'raw') * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"state_diff_lsb = {worst(channels, 'state_diff') / lsb:.4f}")
    print(f"raw_bracket_mv = {max(entry['raw_bracket'] for entry in channels.values()) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
