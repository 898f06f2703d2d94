#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

CIRCUIT = Path(__file__).with_name("offset_channel.sp")
CYCLE = 147.5e-9
STROBE = 150.6e-9
SAR_STROBES = 2
READ_AFTER = 27.5e-9
AMP_DEFAULT = 2.0

# carrier step bracket (V peak) and bisection steps, wide enough to report a failing channel too
BRACKETS = {
    "raw": (0.5, 8),
    "code8": (0.5, 6),
    "code24": (0.5, 6),
    "residual": (0.5, 8),
}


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


def settings():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "header": existing_file("SIGNOFF_HEADER"),
        "netlist": existing_file("SIGNOFF_NETLIST"),
        "dir": folder.resolve(),
        "vdd": number("SIGNOFF_VDD", low=1.0, high=2.5),
        "amp": number("SIGNOFF_AMP", default=AMP_DEFAULT, low=0.5, high=5.0),
    }


def transient(strobes):
    stop = STROBE + (strobes - 1) * CYCLE + READ_AFTER
    return f"tran 0.5n {stop * 1e9:.3f}n"


def decision(vdd, label):
    """Read dec at the end of the run into d, and flag a level that is neither 0 nor 1."""
    return [
        "let d = v(dec)[length(v(dec)) - 1]",
        f"if d > {0.1 * vdd:.4f}",
        f"if d < {0.9 * vdd:.4f}",
        f"echo offset_unresolved {label} $&d",
        "end",
        "end",
    ]


def search(vdd):
    lines = [
        "* trim search with S_c held closed, as the logic does it",
        "destroy all",
        "alterparam hold = 1",
        "alterparam half = 0",
        "alterparam delta = 0",
        "let code = 0",
        "let bit = 16",
        "repeat 5",
        "let trial = code + bit",
        "let trim = trial - 16",
        'set trimtext = "$&trim"',
        "alterparam t = $trimtext",
        "reset",
        transient(SAR_STROBES),
        *decision(vdd, "search"),
        f"if d > {0.5 * vdd:.4f}",
        "let code = trial",
        "end",
        "echo offset_bit $&trial $&d",
        "let bit = bit / 2",
        "destroy all",
        "end",
        "echo offset_code $&code",
    ]
    return lines


def bisection(vdd, label, trim, half):
    span, steps = BRACKETS[label]
    strobe = STROBE + CYCLE - 0.3e-9
    return [
        f"* trip point in reception, {label}",
        "destroy all",
        "alterparam hold = 0",
        f"alterparam half = {half}",
        f"let trim = {trim}",
        'set trimtext = "$&trim"',
        "alterparam t = $trimtext",
        f"let low = {-span}",
        f"let high = {span}",
        "let vlow = 0",
        "let vhigh = 0",
        "let nlow = 0",
        "let nhigh = 0",
        f"repeat {steps}",
        "let middle = (low + high) / 2",
        'set middletext = "$&middle"',
        "alterparam delta = $middletext",
        "reset",
        transient(2),
        "let vin = v(vdiff) - v(vdum)",
        "let vd = 1e3",
        f"meas tran vd find vin at={strobe * 1e9:.3f}n",
        "if vd > 10",
        f"echo offset_nomeasure {label}",
        "end",
        *decision(vdd, label),
        f"if d > {0.5 * vdd:.4f}",
        "let high = middle",
        "let vhigh = vd",
        "let nhigh = nhigh + 1",
        "else",
        "let low = middle",
        "let vlow = vd",
        "let nlow = nlow + 1",
        "end",
        "destroy all",
        "end",
        f"echo offset_trip {label} $&vlow $&vhigh $&nlow $&nhigh",
    ]


def zero_signal(vdd):
    """The comparator input at the strobe with no carrier step: pedestal and injection that every trip point shares."""
    strobe = STROBE + CYCLE - 0.3e-9
    return [
        "* comparator input without a step",
        "destroy all",
        "alterparam hold = 0",
        "alterparam half = 0",
        "alterparam t = 0",
        "alterparam delta = 0",
        "reset",
        transient(2),
        "let vin = v(vdiff) - v(vdum)",
        "let vd = 1e3",
        f"meas tran vd find vin at={strobe * 1e9:.3f}n",
        "if vd > 10",
        "echo offset_nomeasure zero",
        "end",
        "echo offset_zero $&vd",
        "destroy all",
    ]


def deck(setup):
    vdd = setup["vdd"]
    lines = [
        "* comparator offset: trim search and trip point in reception",
        f'.include "{setup["header"]}"',
        f'.include "{setup["netlist"]}"',
        f".param amp={setup['amp']} delta=0 hold=1 t=0 half=0",
        # the trip point is read to 0.1 mV, which the default tolerance does not reach
        ".option reltol=1e-4",
        CIRCUIT.read_text(),
        ".control",
        "set num_threads=1",
        "save dec vdiff vdum",
        *search(vdd),
        *zero_signal(vdd),
        *bisection(vdd, "raw", 0, 0),
        *bisection(vdd, "code8", -8, 0),
        *bisection(vdd, "code24", 8, 0),
        *bisection(vdd, "residual", "code - 16", 1),
        "echo offset_done",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


def simulate(setup):
    path = setup["dir"] / "offset.sp"
    log = setup["dir"] / "offset.log"
    path.write_text(deck(setup))
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT,
                              cwd=setup["dir"])
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    if found := ERROR.search(text):
        raise BenchError(f"ngspice reported '{found.group(0).strip()}'; see {log}")
    for name in ("offset_unresolved", "offset_nomeasure"):
        if found := re.search(rf"^{name} (.*)$", text, re.M):
            raise BenchError(f"{name.replace('offset_', '')} decision or measure in {found.group(1)}; see {log}")
    if "offset_done" not in text:
        raise BenchError(f"the search did not finish; see {log}")
    return text


def results(text, log):
    bits = re.findall(r"^offset_bit (\S+) (\S+)", text, re.M)
    code = re.findall(r"^offset_code (\S+)", text, re.M)
    if len(bits) != 5 or len(code) != 1:
        raise BenchError(f"the trim search printed {len(bits)} of 5 bits; see {log}")
    code = int(round(float(code[0])))
    trips = {}
    for label, low, high, count_low, count_high in re.findall(
            r"^offset_trip (\w+) (\S+) (\S+) (\S+) (\S+)", text, re.M):
        if float(count_low) < 1 or float(count_high) < 1:
            span = BRACKETS[label][0]
            raise BenchError(f"the {label} trip point lies outside the carrier step of +-{span} V; see {log}")
        trips[label] = (float(low) + float(high)) / 2 * 1e3
    missing = set(BRACKETS) - set(trips)
    if missing:
        raise BenchError(f"no trip point for {', '.join(sorted(missing))}; see {log}")
    zero = re.findall(r"^offset_zero (\S+)", text, re.M)
    if len(zero) != 1:
        raise BenchError(f"no input without a step; see {log}")
    # trip points as the differentiated step that flips the decision
    zero_mv = float(zero[0]) * 1e3
    return code, {label: value - zero_mv for label, value in trips.items()}


def main():
    try:
        setup = settings()
        text = simulate(setup)
        code, trips = results(text, setup["dir"] / "offset.log")
    except BenchError as error:
        print(f"offset.py: {error}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    (setup["dir"] / "offset_summary.txt").write_text(
        f"code {code}\n" + "".join(f"{label} {value:.4f} mV\n" for label, value in trips.items())
        + f"ngspice cpu {cpu.ru_utime + cpu.ru_stime:.1f} s\n")
    print(f"raw_mv = {trips['raw']:.4f}")
    print(f"residual_mv = {trips['residual']:.4f}")
    print(f"lsb_mv = {(trips['code24'] - trips['code8']) / 16:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
