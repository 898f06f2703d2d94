import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from wrdata import CaptureError, read_traces  # noqa: E402

# the search decides once at each end of the range, bisects down to RESOLUTION and then decides once CHECK
# beyond each end of the last bracket
SPAN = 64e-3
RESOLUTION = 50e-6
STEPS = math.ceil(math.log2(2 * SPAN / RESOLUTION))
CHECK = 0.5e-3

# one decision per transient, source edges ahead of the kit buffers
RESET_FALL = 1.0e-9
STROBE_RISE = 1.7e-9
SOURCE_EDGE = 0.2e-9
STOP = STROBE_RISE + 8e-9
TRAN_STEP = 10e-12
TRAN_MAX = 50e-12
SOURCE_RESISTANCE = 1e3

# (trim_pos, trim_neg, half)
CONDITIONS = {
    "zero": (0, 0, 0),
    "plus8": (8, 0, 0),
    "minus8": (0, 8, 0),
    "half": (0, 0, 1),
}
TRIMS = ["tp0", "tp1", "tp2", "tp3", "tp4", "tn0", "tn1", "tn2", "tn3", "tn4", "half"]

NOISE_LOW = 1e3
NOISE_HIGH = 1e10
DRAIN_DROP = 0.2
CROSS_SOURCE = 0.5

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open|Undefined parameter|Too (few|many) parameters|"
                   r"could not find a valid modelname|can't find|not found", re.M)


class ComparatorError(Exception):
    pass


def subcircuit(text, name):
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not inside:
            words = line.lower().split()
            if len(words) > 1 and words[0] == ".subckt" and words[1] == name:
                inside = True
                lines.append(line)
            continue
        if line.lower().startswith(".ends"):
            return lines
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    raise ComparatorError(f"the netlist holds no complete subcircuit {name}")


def copy_device(lines, name, rename, nodes):
    """One transistor of the subcircuit under a new name on new drain, gate, source and bulk nodes."""
    for line in lines[1:]:
        words = line.split()
        if words[0].lower() == name.lower():
            if len(words) < 7:
                raise ComparatorError(f"{name} in latch_comp has too few fields: {line}")
            return " ".join([rename, *nodes, *words[5:]]), words[5].lower()
    raise ComparatorError(f"latch_comp holds no device {name}")


def corner_header(text, seed):
    """The corner's header with the kit's mismatch off (seed None), or on and drawn from seed."""
    switch = re.compile(r"(?im)^[ \t]*\.param[ \t]+mc_mm_switch[ \t]*=[ \t]*\S+[ \t]*$")
    if len(switch.findall(text)) != 1:
        raise ComparatorError("the header does not set MC_MM_SWITCH exactly once, so mismatch cannot be switched")
    text = switch.sub(f".param MC_MM_SWITCH={0 if seed is None else 1}", text)
    text = re.sub(r"(?im)^[ \t]*\.options?[ \t]+seed[ \t]*=[ \t]*\d+[ \t]*\n?", "", text)
    if re.search(r"(?i)\bseed[ \t]*=", text):
        raise ComparatorError("the header sets its seed in a form that cannot be replaced")
    if seed is not None:
        text = text.rstrip("\n") + f"\n.option seed={int(seed)}\n"
    return text


def trim_levels(condition, vdd):
    positive, negative, half = CONDITIONS[condition]
    levels = {f"tp{bit}": vdd * (positive >> bit & 1) for bit in range(5)}
    levels.update({f"tn{bit}": vdd * (negative >> bit & 1) for bit in range(5)})
    levels["half"] = vdd * half
    return levels


def decision(tag, value):
    return f"""let vin = {value}
let vin_pos = vin / 2
let vin_neg = -vin / 2
alter @vp[dc] = vin_pos
alter @vn[dc] = vin_neg
tran {TRAN_STEP:.3e} {STOP:.4e} 0 {TRAN_MAX:.3e}
set run = $curplot
setplot const
let level = {{$run}}.v(dout)[length({{$run}}.v(dout)) - 1]
destroy $run
echo "trip {tag} $&vin $&level"
"""


def search(condition, vdd):
    code = "".join(f"alter @v{net}[dc] = {level}\n" for net, level in trim_levels(condition, vdd).items())
    code += decision(condition, -SPAN) + decision(condition, SPAN)
    code += f"let low = {-SPAN}\nlet high = {SPAN}\nlet step = 0\nwhile step < {STEPS}\n"
    code += decision(condition, "(low + high) / 2")
    code += f"if level > {vdd / 2}\nlet high = vin\nelse\nlet low = vin\nend\nlet step = step + 1\nend\n"
    code += f"let trip_{condition} = (low + high) / 2\n"
    return code + decision(condition, f"low - {CHECK}") + decision(condition, f"high + {CHECK}")


def trip_deck(header, netlist, kit_cells, vdd, vref, conditions, timed):
    kit = f".include {kit_cells}\n" if kit_cells else ""
    sources = "".join(f"v{net} {net}_s 0 dc 0\nxb{net} {net}_s vss vss vdd vdd {net} sky130_fd_sc_hd__buf_1\n"
                      for net in TRIMS)
    capacitors = "".join(f"xcs{side}{unit} in{side} vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1\n"
                         for side in "pn" for unit in (1, 2))
    control = "".join(search(condition, vdd) for condition in conditions)
    if timed:
        # a last decision at the first trip point times the integration
        first = conditions[0]
        control += "".join(f"alter @v{net}[dc] = {level}\n" for net, level in trim_levels(first, vdd).items())
        control += f"""let vin_pos = trip_{first} / 2
let vin_neg = -trip_{first} / 2
alter @vp[dc] = vin_pos
alter @vn[dc] = vin_neg
save lat xcomp.xp xcomp.xn
tran {TRAN_STEP:.3e} {STOP:.4e} 0 {TRAN_MAX:.3e}
wrdata integration.txt v(lat) v(xcomp.xp) v(xcomp.xn)
"""
    return f"""latch_comp trip points
.include {header}
.include {netlist}
{kit}
vdd vdd 0 {vdd}
vss vss 0 0

* vref and the difference, through 1 kohm onto a sampling capacitor each
vcm cm 0 {vref}
vp inp_s cm dc 0
vn inn_s cm dc 0
rp inp_s inp {SOURCE_RESISTANCE:g}
rn inn_s inn {SOURCE_RESISTANCE:g}
{capacitors}
* reset and strobe
vrst rst_s 0 pwl(0 {vdd} {RESET_FALL:.4e} {vdd} {RESET_FALL + SOURCE_EDGE:.4e} 0)
vlat lat_s 0 pwl(0 0 {STROBE_RISE:.4e} 0 {STROBE_RISE + SOURCE_EDGE:.4e} {vdd})
xbrst rst_s vss vss vdd vdd rst sky130_fd_sc_hd__buf_1
xblat lat_s vss vss vdd vdd lat sky130_fd_sc_hd__buf_2
cw_lat lat vss 3f

* trim code
{sources}
xcomp inp inn lat rst tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4 half dout vdd vss latch_comp

* the logic's input on the decision
xbdout dout vss vss vdd vdd dout_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
* trtol=1 with a 50 ps step limit gives the trip points of a 5 ps run within the resolution, in a sixth
* of its time
option trtol=1
save dout
{control}echo "trip_done"
.endc
.end
"""


def noise_deck(header, netlist_text, vdd, vref):
    lines = subcircuit(netlist_text, "latch_comp")
    pair_p, _ = copy_device(lines, "XMinp", "xpair_p", ("dp", "gp", "tail", "vss"))
    pair_n, _ = copy_device(lines, "XMinn", "xpair_n", ("dn", "gn", "tail", "vss"))
    tail, _ = copy_device(lines, "XMtail", "xtail", ("tail", "vdd", "vss", "vss"))
    cross, model = copy_device(lines, "XMcna", "xcross", ("vdd", "vdd", "xsource", "vss"))
    return f"""latch_comp input pair noise
.include {header}

vdd vdd 0 {vdd}
vss vss 0 0

* the strobed pair with its drains held high, the difference of its drain currents as the output
vcm cm 0 {vref}
vin vin 0 dc 0 ac 1
ep gp_s cm vin 0 0.5
en gn_s cm vin 0 -0.5
* the source resistors are noiseless, because the inputs float on Cs at the strobe
rp gp_s gp {SOURCE_RESISTANCE:g} noisy=0
rn gn_s gn {SOURCE_RESISTANCE:g} noisy=0
vdrain drain 0 {vdd - DRAIN_DROP}
vsp drain dp 0
vsn drain dn 0
hp op 0 vsp 1
hn on 0 vsn 1
{pair_p}
{pair_n}
{tail}

* cross-coupled nmos as it turns on, its source near vdd
vxsource xsource 0 {vdd - CROSS_SOURCE}
{cross}

.control
set num_threads=1
op
let vth = @m.xcross.m{model}[vth]
echo "cross_vth = $&vth"
noise v(op, on) vin dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}
setplot noise1
wrdata noise.txt inoise_spectrum
echo "noise_done"
.endc
.end
"""


def run(folder, name, text):
    """ngspice's output on a deck and the CPU seconds that it took."""
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode:
        raise ComparatorError(f"ngspice exited with {process.returncode} on {deck.name}; see {log.name}")
    if found := ERROR.search(text):
        raise ComparatorError(f"ngspice reported '{found.group(0).strip()}' on {deck.name}; see {log.name}")
    return text, usage.ru_utime + usage.ru_stime


def decisions(output, vdd):
    """Per condition, the (vin, decision) pairs in the order they were taken."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "trip":
            continue
        if len(words) != 4:
            raise ComparatorError(f"unreadable decision line '{line.strip()}'")
        try:
            vin, level = float(words[2]), float(words[3])
        except ValueError:
            raise ComparatorError(f"decision line '{line.strip()}' holds no numbers") from None
        if not (math.isfinite(vin) and math.isfinite(level)):
            raise ComparatorError(f"decision line '{line.strip()}' is not finite")
        if 0.1 * vdd < level < 0.9 * vdd or not -0.1 * vdd < level < 1.1 * vdd:
            raise ComparatorError(f"{words[1]}: dout is {level:.3f} V at {vin * 1e3:.4f} mV, neither 0 nor 1")
        found.setdefault(words[1], []).append((vin, level > vdd / 2))
    if not re.search(r"(?m)^trip_done\s*$", output):
        raise ComparatorError("the deck did not finish its searches")
    return found


def trip_point(points, condition):
    """Midpoint of the last bracket, after the decisions at the range ends and around it are checked."""
    if len(points) < STEPS + 4:
        raise ComparatorError(f"{condition}: {len(points)} decisions, fewer than a full search")
    (start, start_high), (end, end_high) = points[0], points[1]
    if start_high or not end_high:
        raise ComparatorError(f"{condition}: the trip point is outside {start * 1e3:.1f} to {end * 1e3:.1f} mV "
                              f"(decisions {int(start_high)} and {int(end_high)} at its ends)")
    lows = [vin for vin, high in points if not high]
    highs = [vin for vin, high in points if high]
    if max(lows) >= min(highs):
        raise ComparatorError(f"{condition}: decisions are not monotonic in vin, 0 at {max(lows) * 1e3:.4f} mV "
                              f"and 1 at {min(highs) * 1e3:.4f} mV")
    bracket = min(highs) - max(lows)
    if bracket > RESOLUTION:
        raise ComparatorError(f"{condition}: the trip point is bracketed to {bracket * 1e3:.4f} mV only")
    return (min(highs) + max(lows)) / 2


def trip_figures(trips):
    lsb = (trips["plus8"] - trips["minus8"]) / 16
    if lsb == 0:
        raise ComparatorError("trim codes +8 and -8 give the same trip point")
    return {
        "offset_v": trips["zero"],
        "lsb_v": lsb,
        "lsb_pos_v": (trips["plus8"] - trips["zero"]) / 8,
        "lsb_neg_v": (trips["zero"] - trips["minus8"]) / 8,
        "half_unit": (trips["half"] - trips["zero"]) / lsb,
        "trip_plus8_v": trips["plus8"],
        "trip_minus8_v": trips["minus8"],
        "trip_half_v": trips["half"],
    }


def crossing(trace, level, falling, after):
    for (time0, value0), (time1, value1) in zip(trace, trace[1:]):
        if time1 <= after:
            continue
        if (value0 > level >= value1) if falling else (value0 < level <= value1):
            return time0 + (level - value0) * (time1 - time0) / (value1 - value0)
    raise ComparatorError(f"no {'fall' if falling else 'rise'} through {level:.3f} V after {after * 1e9:.2f} ns")


def integration_time(lat, xp, xn, vdd, threshold):
    """Strobe's mid-swing to the integrating nodes' common mode a threshold below vdd."""
    if not 0.1 < threshold < 0.75 * vdd:
        raise ComparatorError(f"a threshold of {threshold:.3f} V is not plausible")
    if len(xp) != len(xn) or any(p[0] != n[0] for p, n in zip(xp, xn)):
        raise ComparatorError("xp and xn are not sampled together")
    strobe = crossing(lat, vdd / 2, False, 0.0)
    common = [(time, (p + n) / 2) for (time, p), (_, n) in zip(xp, xn)]
    return crossing(common, vdd - threshold, True, strobe) - strobe


def integrated_noise(spectrum, upper):
    """Rms of a density (V/sqrt(Hz)) from its first frequency to upper, as a power law between points."""
    if len(spectrum) < 2:
        raise ComparatorError("the noise spectrum has fewer than two points")
    if not spectrum[0][0] < upper <= spectrum[-1][0]:
        raise ComparatorError(f"{upper:.3e} Hz is outside the noise sweep")
    total = 0.0
    for (f1, s1), (f2, s2) in zip(spectrum, spectrum[1:]):
        if not (0 < f1 < f2 and s1 > 0 and s2 > 0 and math.isfinite(s1) and math.isfinite(s2)):
            raise ComparatorError(f"the noise spectrum is not positive and rising in frequency at {f1:.3e} Hz")
        if f1 >= upper:
            break
        top = min(f2, upper)
        power1 = s1 * s1
        slope = math.log(s2 * s2 / power1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += power1 * f1 * math.log(top / f1)
        else:
            total += power1 * f1 / (slope + 1) * ((top / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def cross_threshold(output):
    found = re.findall(r"(?m)^cross_vth\s*=\s*(\S+)\s*$", output)
    if len(found) != 1 or not re.search(r"(?m)^noise_done\s*$", output):
        raise ComparatorError("the noise deck printed no threshold or did not finish")
    try:
        value = float(found[0])
    except ValueError:
        raise ComparatorError(f"cross_vth = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise ComparatorError(f"cross_vth = {found[0]} is not finite")
    return abs(value)


def traces(path, count):
    try:
        return read_traces(path, count)
    except CaptureError as error:
        raise ComparatorError(str(error)) from None


def characterise(header, netlist, kit_cells, folder, vdd, vref, seeds):
    """latch_comp's figures for the real-number model at the header's corner, its offset samples drawn
    with the kit's mismatch from each of seeds. Every file that it writes is in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    for stale in ("integration.txt", "noise.txt"):
        (folder / stale).unlink(missing_ok=True)
    netlist = Path(netlist).resolve()
    header_text = Path(header).read_text()
    netlist_text = netlist.read_text()
    subcircuit(netlist_text, "latch_comp")
    kit_cells = None if not kit_cells or Path(kit_cells).name in header_text else Path(kit_cells).resolve()
    (folder / "header_nominal.spice").write_text(corner_header(header_text, None))
    for seed in seeds:
        (folder / f"header_seed{seed}.spice").write_text(corner_header(header_text, seed))

    jobs = {"nominal": trip_deck("header_nominal.spice", netlist, kit_cells, vdd, vref, list(CONDITIONS), True),
            "noise": noise_deck("header_nominal.spice", netlist_text, vdd, vref)}
    for seed in seeds:
        jobs[f"seed{seed}"] = trip_deck(f"header_seed{seed}.spice", netlist, kit_cells, vdd, vref, ["zero"], False)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, folder, name, text) for name, text in jobs.items()}
        try:
            runs = {name: future.result() for name, future in futures.items()}
        except ComparatorError:
            pool.shutdown(cancel_futures=True)
            raise
    outputs = {name: output for name, (output, _) in runs.items()}

    found = decisions(outputs["nominal"], vdd)
    trips = {condition: trip_point(found.get(condition, []), condition) for condition in CONDITIONS}
    result = trip_figures(trips)
    samples = []
    for seed in seeds:
        points = decisions(outputs[f"seed{seed}"], vdd).get("zero", [])
        samples.append(trip_point(points, f"seed {seed}"))
    result["offset_samples_v"] = samples
    result["seeds"] = list(seeds)

    # ngspice's devices are silent in a transient, so the noise is an estimate. The strobed input pair's
    # drain-current noise from .noise is referred to its input and integrated up to 1/(2 T), the noise bandwidth
    # of an integration over T, the time from the strobe until xp and xn fall by a threshold and the
    # cross-coupled pair takes over. Leaving out the gain that the pair still has after T makes it high.
    threshold = cross_threshold(outputs["noise"])
    lat, xp, xn = traces(folder / "integration.txt", 3)
    integration = integration_time(lat, xp, xn, vdd, threshold)
    bandwidth = 1 / (2 * integration)
    result["noise_rms_v"] = integrated_noise(traces(folder / "noise.txt", 1)[0], bandwidth)
    result["integration_time_s"] = integration
    result["noise_bandwidth_hz"] = bandwidth
    result["cross_vth_v"] = threshold
    result["cpu_s"] = sum(seconds for _, seconds in runs.values())
    return result
