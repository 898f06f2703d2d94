#!/usr/bin/env python3
"""Model bench: the real-number model's parameters from the blocks at this corner, then its runs."""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model_figures as mf  # noqa: E402
from biterr import count_errors, read_pattern, value_at  # noqa: E402
from prbs_figures import idle_levels, least_differentiated  # noqa: E402
from wrdata import CaptureError, read_traces  # noqa: E402
import model_comparator  # noqa: E402

FC = 13.56e6
TCLK = 1 / FC
SLOT = TCLK / 2
BIT = 147.5e-9
EDGE = 10e-9
WINDOW = (40e-9, 180e-9)
BANDWIDTH = 6.78e6
VREF = 0.9

# threshold code by amplitude and index: the envelope step scales with both, code 8 at 2.0 V and 10%
THRESHOLDS = {(2.0, 0.1): 8, (3.3, 0.1): 13}

# agreement: the prbs pattern's first segment (PRBS5, 16 bits, slot offset 0) after 8 bits of carrier
PATTERN_BITS = 16
LEAD_BITS = 8
TAIL_BITS = 3
MODEL_LEAD_CYCLES = 48
RESET_RELEASE = 150e-9

# error rate: bits of each run, and the model's own seeds
BER_BITS = 1_000_000
BER_SEED = 7
SPREAD_SEEDS = [11, 12, 13]

# strobes of each channel in the noise run
NOISE_STROBES = 4000

PATTERN = read_pattern(ROOT / "benches/prbs_pattern.txt")


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"ngspice failed on {name}.sp (exit {done.returncode}); see {name}.log")
    for line in done.stdout.splitlines():
        if re.search(r"(?i)\berror\b|failed|nan\b", line):
            raise BenchError(f"{name}.sp: {line.strip()}")
    return done.stdout


def figure(output, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)
    if len(found) != 1:
        raise BenchError(f"expected one value of {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name} = {found[0]} is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{name} = {found[0]} is not finite")
    return value


def head(title, header, netlist, vdd, vdd_hv):
    return f"""{title}
.include {header}
.include {netlist}
.param fc = {FC} vdd = {vdd} vdd_hv = {vdd_hv}
"""


CORE = """xcore venv vref sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2 sc2_b lat2 rst2 sa3
+ sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ half dec1 dec2 dec3 vdd vss jiaskdiff_core
"""

PHASE_GEN = """vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2 - 1n} {tclk})
xbclk clk_s vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
vrst rst_s 0 pwl(0 0 150n 0 151n {vdd})
xbrst rst_s vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_1
xbhold hold_s vss vss vdd vdd hold sky130_fd_sc_hd__buf_1
vtrim trim 0 0
vhalf half 0 0
xpg clk rst_n hold hold hold sa1 sa1_b sb1 sb1_b sc1 sc1_b lat1 rst1 sa2 sa2_b sb2 sb2_b sc2
+ sc2_b lat2 rst2 sa3 sa3_b sb3 sb3_b sc3 sc3_b lat3 rst3 sa4 sa4_b sb4 sb4_b sc4 sc4_b slot_clk slot0
+ rst_sync_n vdd vss phase_gen
xbi_slot_clk slot_clk vss vss vdd vdd slot_clk_load sky130_fd_sc_hd__buf_1
xbi_slot0 slot0 vss vss vdd vdd slot0_load sky130_fd_sc_hd__buf_1
xbi_rst rst_sync_n vss vss vdd vdd rst_sync_load sky130_fd_sc_hd__buf_1
xbi_dec1 dec1 vss vss vdd vdd dec1_load sky130_fd_sc_hd__buf_1
xbi_dec2 dec2 vss vss vdd vdd dec2_load sky130_fd_sc_hd__buf_1
xbi_dec3 dec3 vss vss vdd vdd dec3_load sky130_fd_sc_hd__buf_1
cw_slot_clk slot_clk vss 15f
cw_slot0 slot0 vss 15f
cw_rst_sync_n rst_sync_n vss 15f
cw_venv venv vss 15f
vrefs vref_s 0 0.9
rref vref_s vref 1k
""".replace("{tclk/2 - 1n}", f"{TCLK / 2 - 1e-9:.6e}").replace("{tclk}", f"{TCLK:.6e}")

EDGE_NETS = (["clk", "slot0", "slot_clk", "rst_n", "rst_sync_n"] + [f"{switch}{unit}" for switch in ("sa", "sb", "sc")
             for unit in range(1, 5)] + [f"lat{channel}" for channel in (1, 2, 3)] + [f"dec{channel}" for channel in (1, 2, 3)])


# envelope detector alone: level, gain and ripple in transient at the amplitude and 10% below it
def envelope_transient(folder, text, amplitude, low):
    settle = 2e-6
    window = 14 / FC
    deck = text + f"""vhv vdd_hv 0 {{vdd_hv}}
vss vss 0 0
ibias vdd_hv ibias 2u
vlevel level 0 pwl(0 {amplitude} {settle} {amplitude} {settle + EDGE} {low})
bp srcp 0 v = v(level) * max(0, sin(2 * pi * fc * time))
bn srcn 0 v = v(level) * max(0, -sin(2 * pi * fc * time))
rp srcp vinp 1k
rn srcn vinn 1k
xenv vinp vinn ibias venv vdd_hv vss env_det
cw_venv venv vss 15f
bcos ripple_cos 0 v = v(venv) * cos(4 * pi * fc * time)
bsin ripple_sin 0 v = v(venv) * sin(4 * pi * fc * time)
.control
set num_threads=1
option klu
tran 0.1n {2 * settle:.4e} 0 0.5n
meas tran level_high avg v(venv) from={settle - window:.6e} to={settle:.6e}
meas tran level_low avg v(venv) from={2 * settle - window:.6e} to={2 * settle:.6e}
meas tran part_cos avg v(ripple_cos) from={settle - window:.6e} to={settle:.6e}
meas tran part_sin avg v(ripple_sin) from={settle - window:.6e} to={settle:.6e}
echo "level_high = $&level_high"
echo "level_low = $&level_low"
echo "part_cos = $&part_cos"
echo "part_sin = $&part_sin"
.endc
.end
"""
    return ngspice(folder, f"envelope_transient_{amplitude:g}", deck)


# small signal at the mean input of the carrier: the two poles to the follower's gate, the output
# impedance, and the output noise in the data band
def envelope_small_signal(folder, text, amplitude):
    mean = amplitude / math.pi
    deck = text + f"""vhv vdd_hv 0 {{vdd_hv}}
vss vss 0 0
ibias vdd_hv ibias 2u
vp srcp 0 dc {mean:.6f} ac {1 / math.pi:.6f}
vn srcn 0 dc {mean:.6f} ac {1 / math.pi:.6f}
rp srcp vinp 1k
rn srcn vinn 1k
xenv vinp vinn ibias venv vdd_hv vss env_det
cw_venv venv vss 15f
iprobe 0 venv dc 0 ac 0
.control
set num_threads=1
ac lin 1 1k 1k
let h0 = real(v(xenv.gate))
let g0 = real(v(venv))
echo "gate_dc_gain = $&h0"
echo "venv_dc_gain = $&g0"
ac lin 1 5e6 5e6
let h_re = real(v(xenv.gate))
let h_im = imag(v(xenv.gate))
echo "gate_re_5meg = $&h_re"
echo "gate_im_5meg = $&h_im"
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @iprobe[acmag] = 1
* output impedance at 1 MHz: the follower's own, below the rise that its gate network adds from 3 to 60 MHz
ac lin 1 1e6 1e6
let z_re = real(v(venv))
let z_im = imag(v(venv))
echo "zout_re = $&z_re"
echo "zout_im = $&z_im"
ac lin 1 1e9 1e9
let y_im = imag(1 / v(venv))
echo "yout_im_1g = $&y_im"
alter @vp[acmag] = {1 / math.pi:.6f}
alter @iprobe[acmag] = 0
noise v(venv) vp dec 20 10k {BANDWIDTH}
let total = onoise_total
echo "venv_noise_rms = $&total"
.endc
.end
"""
    return ngspice(folder, f"envelope_small_signal_{amplitude:g}", deck)


# channel 1's comparator in the drawn core: S_c opens, venv steps by delta through S_a and Cs, S_a opens, then
# the strobe; the trip point is read as vdiff1 - vdum1 before the strobe, so the comparator's own offset,
# trim step and half unit come with the core's wiring and its floating inputs
TRIP_CONDITIONS = {"zero": (0, 0, 0), "plus8": (8, 0, 0), "minus8": (0, 8, 0), "half": (0, 0, 1)}
TRIP_SPAN = 0.08
TRIP_STEPS = 10
TRIP_STROBE = 5.2e-9


def trip_search(condition, vdd):
    positive, negative, half = TRIP_CONDITIONS[condition]
    code = "".join(f"alter @vtp{bit}[dc] = {vdd * (positive >> bit & 1)}\nalter @vtn{bit}[dc] = {vdd * (negative >> bit & 1)}\n"
                   for bit in range(5))
    code += f"alter @vhalf[dc] = {vdd * half}\n"
    decide = f"""alter @vdelta[dc] = delta
tran 10p 18n 0 50p
meas tran vp_at find v(xcore.vdiff1) at={TRIP_STROBE - 0.3e-9:.3e}
meas tran vn_at find v(xcore.vdum1) at={TRIP_STROBE - 0.3e-9:.3e}
set run = $curplot
setplot const
let level = {{$run}}.v(dec1)[length({{$run}}.v(dec1)) - 1]
let vin = {{$run}}.vp_at - {{$run}}.vn_at
destroy $run
echo "trip {condition} $&delta $&vin $&level"
"""
    code += f"let delta = {-TRIP_SPAN}\n" + decide + f"let delta = {TRIP_SPAN}\n" + decide
    code += f"let low = {-TRIP_SPAN}\nlet high = {TRIP_SPAN}\nlet step = 0\nwhile step < {TRIP_STEPS}\n"
    code += "let delta = (low + high) / 2\n" + decide
    code += f"if level > {vdd / 2}\nlet high = delta\nelse\nlet low = delta\nend\nlet step = step + 1\nend\n"
    return code


def core_trip_deck(text, level, vdd, conditions):
    trims = "".join(f"vtp{bit} tp{bit}_s 0 dc 0\nxbtp{bit} tp{bit}_s vss vss vdd vdd tp{bit} sky130_fd_sc_hd__buf_1\n"
                    f"vtn{bit} tn{bit}_s 0 dc 0\nxbtn{bit} tn{bit}_s vss vss vdd vdd tn{bit} sky130_fd_sc_hd__buf_1\n"
                    for bit in range(5))
    return text + f"""vdd vdd 0 {{vdd}}
vss vss 0 0
vrefs vref_s 0 {VREF}
rref vref_s vref 1k
vdelta delta 0 dc 0
vshape shape 0 pwl(0 0 1.5n 0 2.5n 1)
bvenv venv_s 0 v = {level:.5f} + v(delta) * v(shape)
rvenv venv_s venv 1k
vhi hi_s 0 {{vdd}}
xbhi hi_s vss vss vdd vdd hi sky130_fd_sc_hd__buf_1
xblo hi vss vss vdd vdd lo sky130_fd_sc_hd__inv_1
vsa sa_s 0 pwl(0 {{vdd}} 3.5n {{vdd}} 3.6n 0)
xbsa sa_s vss vss vdd vdd sa sky130_fd_sc_hd__buf_1
xbsab sa vss vss vdd vdd sa_b sky130_fd_sc_hd__inv_1
vsc sc_s 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n 0)
xbsc sc_s vss vss vdd vdd sc sky130_fd_sc_hd__buf_1
xbscb sc vss vss vdd vdd sc_b sky130_fd_sc_hd__inv_1
vrst rst_s 0 pwl(0 {{vdd}} 4.5n {{vdd}} 4.7n 0)
xbrst rst_s vss vss vdd vdd rst sky130_fd_sc_hd__buf_1
vlat lat_s 0 pwl(0 0 {TRIP_STROBE - 0.2e-9:.3e} 0 {TRIP_STROBE:.3e} {{vdd}})
xblat lat_s vss vss vdd vdd lat sky130_fd_sc_hd__buf_2
{trims}vzero zero 0 0
vhalf half_s 0 0
xbhalf half_s vss vss vdd vdd half sky130_fd_sc_hd__buf_1
xcore venv vref sa sa_b lo hi sc sc_b lat rst sa sa_b lo hi sc sc_b lat rst sa
+ sa_b lo hi sc sc_b lat rst sa sa_b lo hi sc sc_b tp0 tp1 tp2 tp3 tp4 tn0 tn1 tn2 tn3 tn4
+ zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero
+ half dec1 dec2 dec3 vdd vss jiaskdiff_core
xbd1 dec1 vss vss vdd vdd dec1_load sky130_fd_sc_hd__buf_1
xbd2 dec2 vss vss vdd vdd dec2_load sky130_fd_sc_hd__buf_1
xbd3 dec3 vss vss vdd vdd dec3_load sky130_fd_sc_hd__buf_1
.control
set num_threads=1
option trtol=1
save dec1 xcore.vdiff1 xcore.vdum1
{"".join(trip_search(condition, vdd) for condition in conditions)}echo "trips_done"
.endc
.end
"""


def trip_points(output, vdd, conditions):
    """Per condition, the input midway between the highest decided 0 and the lowest decided 1."""
    if not re.search(r"(?m)^trips_done\s*$", output):
        raise BenchError("the trip deck did not finish its searches")
    found = {condition: [] for condition in conditions}
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "trip":
            continue
        if len(words) != 5 or words[1] not in found:
            raise BenchError(f"unreadable decision line {line.strip()!r}")
        delta, vin, level = (float(word) for word in words[2:])
        found[words[1]].append((delta, vin, level > vdd / 2, 0.1 * vdd < level < 0.9 * vdd))
    trips = {}
    for condition, points in found.items():
        if len(points) < TRIP_STEPS + 2:
            raise BenchError(f"{condition}: {len(points)} decisions, fewer than a whole search")
        if points[0][2] or not points[1][2] or points[0][3] or points[1][3]:
            raise BenchError(f"{condition}: the trip point lies outside steps of +-{TRIP_SPAN * 1e3:.0f} mV")
        lows = [(delta, vin) for delta, vin, high, _ in points if not high]
        highs = [(delta, vin) for delta, vin, high, _ in points if high]
        low, high = max(lows), min(highs)
        if low[0] >= high[0]:
            raise BenchError(f"{condition}: decisions are not monotonic in the step")

        # a decision still unresolved at the end of its run is metastable, so it lies at the trip point
        resolution = 2 * TRIP_SPAN / 2 ** (TRIP_STEPS - 2)
        for delta, _, _, undecided in points:
            if undecided and abs(delta - (low[0] + high[0]) / 2) > resolution:
                raise BenchError(f"{condition}: dec1 is unresolved at a step of {delta * 1e3:.2f} mV, "
                                 "away from the trip point")
        trips[condition] = (low[1] + high[1]) / 2
    return trips


# the core's load on venv with every S_a and S_c closed, at 1 MHz, well below the switches'
# own corner at a slow corner
def core_load(folder, text):
    deck = text + """vdd vdd 0 {vdd}
vss vss 0 0
vrefs vref_s 0 0.9
rref vref_s vref 1k
vvenv venv_s 0 dc 0.8 ac 1
rvenv venv_s venv 1
vtrim trim 0 0
vhalf half 0 0
vhi hi_s 0 {vdd}
vsc sc_s 0 {vdd}
xbhi hi_s vss vss vdd vdd hi sky130_fd_sc_hd__buf_1
xblo hi vss vss vdd vdd lo sky130_fd_sc_hd__inv_1
xbsc sc_s vss vss vdd vdd sc sky130_fd_sc_hd__buf_1
xbscb sc vss vss vdd vdd sc_b sky130_fd_sc_hd__inv_1
xcore venv vref hi lo lo hi sc sc_b lo hi hi lo lo hi sc sc_b lo hi hi lo lo hi sc sc_b lo hi
+ hi lo lo hi sc sc_b trim trim trim trim trim trim trim trim
+ trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim trim
+ half dec1 dec2 dec3 vdd vss jiaskdiff_core
* a lone MIM unit of the sampling capacitor
vunit unit 0 dc 0.8 ac 1
xunit unit vss sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
.control
set num_threads=1
ac lin 1 1e6 1e6
let c_held = -imag(i(vvenv)) / (2 * pi * 1e6)
let c_unit = -imag(i(vunit)) / (2 * pi * 1e6)
echo "load_held = $&c_held"
echo "mim_unit = $&c_unit"
.endc
.end
"""
    return ngspice(folder, "core_load", deck)


# phase_gen and the drawn core with venv forced: pedestals held and receiving, then the division
# from venv ramps; phase_gen's edges are read in reception
def core_transient(folder, text, level):
    ramp = 0.25e6
    marks = [0.80e-6, 1.25e-6, 1.55e-6, 1.85e-6]
    swing = ramp * (marks[2] - marks[1])
    deck = text + "vdd vdd 0 pwl(0 0 100n {vdd})\nvss vss 0 0\n" + PHASE_GEN + CORE + f"""vhold hold_s 0 pwl(0 {{vdd}} {marks[0]:.4e} {{vdd}} {marks[0] + 1e-9:.4e} 0)
vvenv venv_s 0 pwl(0 {level:.5f} {marks[1]:.4e} {level:.5f} {marks[2]:.4e} {level + swing:.5f} {marks[3]:.4e} {level:.5f})
rvenv venv_s venv 1k
.control
set num_threads=1
option klu
option trtol=1
save venv {" ".join(EDGE_NETS)} xcore.vdiff1 xcore.vdum1 xcore.vdiff2 xcore.vdum2 xcore.vdiff3 xcore.vdum3
tran 0.1n {marks[3]:.4e} 0 0.5n
wrdata edges.txt {" ".join(f"v({net})" for net in EDGE_NETS)}
wrdata inputs.txt v(venv) v(xcore.vdiff1)-v(xcore.vdum1) v(xcore.vdiff2)-v(xcore.vdum2) v(xcore.vdiff3)-v(xcore.vdum3)
.endc
.end
"""
    ngspice(folder, "core_transient", deck)
    return marks


def carrier_points(amplitude, low, start, pattern):
    """Carrier peak over time: 1 is amplitude, 0 is low; each change takes EDGE."""
    points, level = [(0.0, 1)], 1
    for index, bit in enumerate(pattern + [1]):
        begin = start + index * BIT
        if bit != level:
            points += [(begin, level), (begin + EDGE, bit)]
            level = bit
    return points


# the whole path on transistors over the pattern's first segment, hold low from the start
def path_transient(folder, text, amplitude, low, start, pattern):
    stop = start + (len(pattern) + TAIL_BITS) * BIT
    points = "\n".join(f"+ {time * 1e9:.3f}n {level}" for time, level in carrier_points(amplitude, low, start, pattern))
    deck = text + "vdd vdd 0 pwl(0 0 100n {vdd})\nvss vss 0 0\n" + PHASE_GEN + CORE + f"""vhold hold_s 0 0
vhv vdd_hv 0 pwl(0 0 100n {{vdd_hv}})
ibias vdd_hv ibias 2u
vbits bits 0 pwl(
{points}
+ )
bp srcp 0 v = ({low} + ({amplitude} - {low}) * v(bits)) * max(0, sin(2 * pi * fc * time))
bn srcn 0 v = ({low} + ({amplitude} - {low}) * v(bits)) * max(0, -sin(2 * pi * fc * time))
rp srcp vinp 1k
rn srcn vinn 1k
xenv vinp vinn ibias venv vdd_hv vss env_det
.control
set num_threads=1
option klu
save venv clk rst_n lat1 lat2 lat3 xcore.vdiff1 xcore.vdum1 xcore.vdiff2 xcore.vdum2 xcore.vdiff3 xcore.vdum3
tran 0.1n {stop:.5e} 0 0.5n
wrdata path_clk.txt v(clk) v(rst_n)
wrdata path_strobes.txt v(lat1) v(lat2) v(lat3)
wrdata path_venv.txt v(venv)
wrdata path_vdiff.txt v(xcore.vdiff1)-v(xcore.vdum1) v(xcore.vdiff2)-v(xcore.vdum2) v(xcore.vdiff3)-v(xcore.vdum3)
.endc
.end
"""
    ngspice(folder, "path_transient", deck)
    return stop


def envelope_parameters(transient, small, amplitude, low):
    high_level, low_level = figure(transient, "level_high"), figure(transient, "level_low")
    gain = (high_level - low_level) / (amplitude - low)
    if gain <= 0:
        raise BenchError(f"venv falls by {1e3 * (low_level - high_level):.1f} mV when the carrier rises")
    h0 = figure(small, "gate_dc_gain")
    tau1, tau2 = mf.two_poles((h0, complex(figure(small, "gate_re_5meg"), figure(small, "gate_im_5meg"))), 5e6)
    zout = complex(figure(small, "zout_re"), figure(small, "zout_im"))
    rout = abs(zout)
    cnode = max(figure(small, "yout_im_1g") / (2 * math.pi * 1e9), 15e-15)
    # the ripple at venv, through the follower's own output pole, back to the source
    cosine, sine = figure(transient, "part_cos"), figure(transient, "part_sin")
    omega = 4 * math.pi * FC
    node = complex(1, omega * rout * cnode)
    ripple = 2 * complex(cosine, -sine) * node
    noise = figure(small, "venv_noise_rms")
    return {
        "env_level": high_level, "env_gain": gain, "env_amplitude0": amplitude,
        "env_tau1": tau1, "env_tau2": tau2,
        "env_ripple_per_volt": abs(ripple) / amplitude, "env_ripple_phase": math.atan2(ripple.imag, ripple.real),
        "env_carrier_freq": FC, "env_rout": rout, "env_cnode": cnode, "env_noise_step": 4.6e-9,
    }, {"venv_dc_gain_ac": figure(small, "venv_dc_gain"), "venv_noise_rms": noise}


def edge_parameters(folder, vdd, begin):
    traces = dict(zip(EDGE_NETS, read_traces(folder / "edges.txt", len(EDGE_NETS))))
    level = vdd / 2
    starts = mf.slot_starts(traces["clk"], traces["slot0"], level, begin, begin + 2 * TCLK)
    first = starts[0][0]
    end = first + 4 * SLOT
    result = {}

    def timed(name, net, rising, after=first):
        when = mf.first_after(mf.crossing_times(traces[net], level, rising), after, net)
        if when >= end + SLOT:
            raise CaptureError(f"{net} has no {'rise' if rising else 'fall'} within the period from {first * 1e9:.1f} ns")
        slot, delay = mf.place(when, starts, SLOT)
        result[f"{name}_slot"], result[f"{name}_delay"] = slot, delay
        return when

    for unit in range(1, 5):
        for switch in ("sa", "sb", "sc"):
            timed(f"edge_{switch}{unit}_close", f"{switch}{unit}", True)
            timed(f"edge_{switch}{unit}_open", f"{switch}{unit}", False)
    for slot in range(4):
        rise = timed(f"edge_slot_clk_rise{slot}", "slot_clk", True,
                     after=[start for start, number in starts if number == slot][0])
        timed(f"edge_slot_clk_fall{slot}", "slot_clk", False, after=rise)
    timed("edge_slot0_rise", "slot0", True)
    timed("edge_slot0_fall", "slot0", False)

    # decisions: the comparator's delay from its strobe to a change of its output
    delays = []
    for channel in (1, 2, 3):
        strobe = timed(f"edge_lat{channel}_rise", f"lat{channel}", True)
        rises = mf.crossing_times(traces[f"lat{channel}"], level, True)
        changes = sorted(mf.crossing_times(traces[f"dec{channel}"], level, True)
                         + mf.crossing_times(traces[f"dec{channel}"], level, False))
        for change in changes:
            before = [rise for rise in rises if rise < change]
            if before and change - before[-1] < SLOT:
                delays.append(change - before[-1])
        result[f"strobe{channel}"] = strobe
    if not delays:
        raise CaptureError("no decision changed over the ramps, so the comparators' delay is unknown")
    delay = max(delays)
    for channel in (1, 2, 3):
        strobe = result.pop(f"strobe{channel}")
        slot, offset = mf.place(strobe + delay, starts, SLOT)
        result[f"edge_dec{channel}_slot"], result[f"edge_dec{channel}_delay"] = slot, offset

    # reset synchroniser and the first slot 0, counted in clk edges after rst_n rises
    release = mf.crossing_times(traces["rst_n"], level, True)[0]
    edges = sorted(mf.crossing_times(traces["clk"], level, True) + mf.crossing_times(traces["clk"], level, False))
    synced = mf.crossing_times(traces["rst_sync_n"], level, True)[0]
    counted = [edge for edge in edges if release < edge <= synced]
    if not counted:
        raise CaptureError("rst_sync_n rises before a clk edge follows rst_n")
    result["reset_sync_edges"] = len(counted)
    result["reset_sync_delay"] = synced - counted[-1]
    first_slot0 = mf.crossing_times(traces["slot0"], level, True)[0]
    result["first_slot0_edges"] = len([edge for edge in edges if release < edge < first_slot0])
    return result, delays, release


def strobe_inputs(folder, vdd):
    """Per channel, (strobe time, venv, input) at each strobe, read 0.3 ns before it."""
    edges = dict(zip(EDGE_NETS, read_traces(folder / "edges.txt", len(EDGE_NETS))))
    venv, *inputs = read_traces(folder / "inputs.txt", 4)
    result = []
    for channel in (1, 2, 3):
        strobes = mf.crossing_times(edges[f"lat{channel}"], vdd / 2, True)
        result.append([(time, value_at(inputs[channel - 1], time - 0.3e-9)) for time in strobes])
    return result, edges, venv


def core_parameters(folder, vdd, marks, load):
    """Pedestals from the still segments and the division from the ramps."""
    strobes, edges, venv = strobe_inputs(folder, vdd)
    result = {}
    for channel in (1, 2, 3):
        held = [vin for time, vin in strobes[channel - 1] if marks[0] - 0.3e-6 <= time < marks[0]]
        receiving = [vin for time, vin in strobes[channel - 1] if marks[0] + 2 * TCLK <= time < marks[1]]
        if len(held) < 2 or len(receiving) < 2:
            raise CaptureError(f"channel {channel} has too few strobes in the still segments")
        result[f"diff{channel}_pedestal_hold"] = sum(held) / len(held)
        result[f"diff{channel}_pedestal_receive"] = sum(receiving) / len(receiving)

        # the differentiated venv: S_b's opening before the strobe minus S_a's opening before that
        openings_a = mf.crossing_times(edges[f"sa{channel}"], vdd / 2, False)
        openings_b = mf.crossing_times(edges[f"sb{channel}"], vdd / 2, False)
        pairs = []
        for time, vin in strobes[channel - 1]:
            if not marks[1] - 2 * TCLK <= time <= marks[3]:
                continue
            b = max(opening for opening in openings_b if opening < time)
            a = max(opening for opening in openings_a if opening < b)
            step = value_at(venv, b) - value_at(venv, a)
            pairs.append((step, vin - result[f"diff{channel}_pedestal_receive"]))
        if len(pairs) < 4 or max(step for step, _ in pairs) - min(step for step, _ in pairs) < 10e-3:
            raise CaptureError(f"channel {channel}: the ramps gave too few differentiated strobes")
        division = sum(step * vin for step, vin in pairs) / sum(step * step for step, _ in pairs)
        if not 0.3 < division < 1.0:
            raise CaptureError(f"channel {channel}: a division of {division:.3f} is not that of a sampling capacitor")
        result[f"division{channel}"] = division

    cs = 2 * figure(load, "mim_unit")
    held = figure(load, "load_held") / 4
    divisions = [result.pop(f"division{channel}") for channel in (1, 2, 3)]
    for unit in range(1, 5):
        division = divisions[min(unit, 3) - 1]
        cout = cs * (1 - division) / division
        result[f"diff{unit}_cs"] = cs
        result[f"diff{unit}_cout"] = cout
        result[f"diff{unit}_cplate"] = max(held - cs, 1e-15)
    return result


def write_parameters(path, parameters):
    with open(path, "w") as out:
        for name in sorted(parameters):
            value = parameters[name]
            if not math.isfinite(value):
                raise BenchError(f"model parameter {name} is {value}")
            out.write(f"{name} {value:.9g}\n")


def run_model(folder, name, parameters, thr, stop, clock, seed=BER_SEED, density=0.0, comparator_noise=False,
              carrier=None, bits=None, trace=False, period=BIT):
    """One run of the model's bench; returns its printed figures and the paths of what it wrote."""
    path = folder / f"{name}_parameters.txt"
    write_parameters(path, parameters)
    clk_period, rise, fall, release = clock
    arguments = [str(ROOT / "build/model/model_tb"), f"+parameters={path.name}", f"+thr={thr}", f"+stop={stop:.9e}",
                 f"+density={density:.6e}", f"+comparator_noise={int(comparator_noise)}", f"+seed={seed}",
                 f"+clk_period={clk_period:.9e}", f"+clk_rise={rise:.9e}", f"+clk_fall={fall:.9e}",
                 f"+rst_release={release:.9e}", f"+data={name}_data.txt"]
    if carrier is not None:
        (folder / f"{name}_carrier.txt").write_text("".join(f"{time:.9e} {level:.6f}\n" for time, level in carrier))
        arguments.append(f"+carrier={name}_carrier.txt")
    else:
        start, count, high, low = bits
        arguments += [f"+bit_start={start:.9e}", f"+bit_period={period:.9e}", f"+amp_high={high}", f"+amp_low={low}",
                      f"+edge_delay={EDGE / 2:.3e}", f"+bits={count}", f"+bits_out={name}_bits.txt"]
    if trace:
        arguments.append(f"+trace={name}_trace.txt")
    if not Path(arguments[0]).exists():
        raise BenchError("build/model/model_tb is missing; make model builds it")
    done = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(" ".join(arguments) + "\n" + done.stdout + done.stderr)
    if done.returncode or "%Error" in done.stdout + done.stderr or "%Fatal" in done.stdout + done.stderr:
        raise BenchError(f"the model's run {name} failed (exit {done.returncode}); see {name}.log")
    result = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line)
        if match:
            result[match.group(1)] = match.group(2)
    for needed in ("cal_done_s", "strobes", "trims"):
        if needed not in result:
            raise BenchError(f"the model's run {name} printed no {needed}")
    return result


def model_clock(folder, vdd):
    """clk period and first edges, and the reset release, as the path deck's buffers gave them."""
    clk, rst_n = read_traces(folder / "path_clk.txt", 2)
    rises, falls = mf.crossing_times(clk, vdd / 2, True), mf.crossing_times(clk, vdd / 2, False)
    release = mf.crossing_times(rst_n, vdd / 2, True)
    if len(rises) < 3 or not release:
        raise CaptureError("the path deck's clk or rst_n has too few edges")
    first_fall = mf.first_after(falls, rises[0], "clk")
    return TCLK, rises[0], first_fall, release[0]


def path_least(folder, vdd, pattern, starts):
    """Least differentiated input over the pattern on transistors, against each channel's idle input."""
    strobe_traces = read_traces(folder / "path_strobes.txt", 3)
    differences = read_traces(folder / "path_vdiff.txt", 3)
    strobes = [mf.crossing_times(trace, vdd / 2, True) for trace in strobe_traces]
    idle = idle_levels(pattern, starts, BIT, strobes, differences)
    return least_differentiated(pattern, starts, BIT, strobes, differences, idle), idle


def model_least(folder, name, pattern, starts):
    times, inputs = mf.read_strobes(folder / f"{name}_trace.txt")
    differences = [mf.held_samples(channel_times, channel_inputs) for channel_times, channel_inputs in zip(times, inputs)]
    idle = idle_levels(pattern, starts, BIT, times, differences)
    return least_differentiated(pattern, starts, BIT, times, differences, idle), idle


def bit_errors(folder, name, start, count, stop):
    sent = mf.read_bits(folder / f"{name}_bits.txt")
    if len(sent) != count:
        raise CaptureError(f"{name}: {len(sent)} bits sent, {count} asked for")
    samples = mf.data_samples(folder / f"{name}_data.txt", stop)
    starts = [start + index * BIT for index in range(count + 1)]
    return count_errors(samples, sent, starts, WINDOW, 0.5, before=1)


def input_noise(folder, name):
    """rms of each channel's input at the strobes of a run with a steady carrier and noise on, reception only."""
    times, inputs = mf.read_strobes(folder / f"{name}_trace.txt")
    result = []
    for channel_times, channel_inputs in zip(times, inputs):
        receiving = channel_inputs[len(channel_inputs) // 2:]
        result.append(mf.spread(receiving)[1])
    return result


def main():
    folder = Path(setting("DIR")).resolve()
    corner = setting("CORNER")
    vdd, vdd_hv = float(setting("VDD")), float(setting("VDD_HV"))
    amplitude, index, snr_db = float(setting("AMP")), float(setting("INDEX")), float(setting("SNR_DB"))
    header, netlist = setting("HEADER"), setting("NETLIST")
    kit_cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit_cells.exists():
        raise BenchError(f"{kit_cells} is missing")
    if (amplitude, index) not in THRESHOLDS or (3.3, index) not in THRESHOLDS:
        raise BenchError(f"no threshold code is chosen for {amplitude} V and {index} index")
    started = time.time()
    text = head(f"jiaskdiff model parameters at {corner}", header, netlist, vdd, vdd_hv)
    low = amplitude * (1 - index) / (1 + index)
    amplitudes = {amplitude: low, 3.3: 3.3 * (1 - index) / (1 + index)}

    # block simulations, side by side; the envelope's level sets venv in the core's decks
    pattern_bits = [1] * LEAD_BITS + PATTERN[:PATTERN_BITS] + [1] * TAIL_BITS
    start = RESET_RELEASE + 2 * TCLK
    header_text = Path(header).read_text()
    seeded = {}
    for seed in SPREAD_SEEDS:
        path = folder / f"header_seed{seed}.spice"
        path.write_text(model_comparator.corner_header(header_text, seed))
        seeded[seed] = head(f"jiaskdiff core trip point, seed {seed}", path, netlist, vdd, vdd_hv)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        path = pool.submit(path_transient, folder, text, amplitude, low, start, pattern_bits)
        envelopes = {peak: (pool.submit(envelope_transient, folder, text, peak, bottom),
                            pool.submit(envelope_small_signal, folder, text, peak))
                     for peak, bottom in amplitudes.items()}
        envelope = {peak: envelope_parameters(transient.result(), small.result(), peak, amplitudes[peak])
                    for peak, (transient, small) in envelopes.items()}
        level = envelope[amplitude][0]["env_level"]
        transient = pool.submit(core_transient, folder, text, level)
        trips = pool.submit(ngspice, folder, "core_trips", core_trip_deck(text, level, vdd, list(TRIP_CONDITIONS)))
        spread = {seed: pool.submit(ngspice, folder, f"core_trips_seed{seed}", core_trip_deck(deck, level, vdd, ["zero"]))
                  for seed, deck in seeded.items()}
        load = pool.submit(core_load, folder, text)
        alone = pool.submit(model_comparator.characterise, header, netlist, str(kit_cells), folder / "comparator",
                            vdd, VREF, [])
        marks, load, path = transient.result(), load.result(), path.result()
        trips = trip_points(trips.result(), vdd, list(TRIP_CONDITIONS))
        samples = [trip_points(run.result(), vdd, ["zero"])["zero"] for run in spread.values()]
        alone = alone.result()
    simulated = time.time()

    edges, decision_delays, _ = edge_parameters(folder, vdd, marks[0] + 2 * TCLK)
    core = core_parameters(folder, vdd, marks, load)
    lsb = (trips["plus8"] - trips["minus8"]) / 16
    if lsb <= 0:
        raise BenchError(f"trim codes +8 and -8 move the trip point by {16 * lsb * 1e3:.2f} mV, the wrong way")
    comparators = {}
    for channel, offset in zip((1, 2, 3), samples):
        comparators[f"comp{channel}_offset"] = offset
        comparators[f"comp{channel}_lsb"] = lsb
        comparators[f"comp{channel}_half_unit"] = (trips["half"] - trips["zero"]) / lsb
        comparators[f"comp{channel}_noise_rms"] = alone["noise_rms_v"]
    parameters = {peak: {**envelope[peak][0], **core, **edges, **comparators, "vref": VREF} for peak in amplitudes}
    clock = model_clock(folder, vdd)

    # agreement: the pattern on the model once its calibration is over, noise off
    shift = MODEL_LEAD_CYCLES * TCLK
    starts = [start + number * BIT for number in range(len(pattern_bits) + 1)]
    points = carrier_points(amplitude, low, start, pattern_bits)
    carrier = [(0.0, amplitude)] + [(time + shift, low + (amplitude - low) * bit) for time, bit in points[1:]]
    least_path, idle_path = path_least(folder, vdd, pattern_bits, starts)

    # error rate: the input's noise sets the SNR of the envelope step in the data band, the envelope
    # detector's own noise (.noise at its output) is referred back through its gain
    densities, runs = {}, {}
    ber_start = shift + start
    sweep = {"clk_period": clock[0], "clk_rise": clock[1], "clk_fall": clock[2], "rst_release": clock[3],
             "bit_start": ber_start, "lsb": lsb}
    for peak, bottom in amplitudes.items():
        step_rms = (peak - bottom) / 10 ** (snr_db / 20)
        own = envelope[peak][1]["venv_noise_rms"] / envelope[peak][0]["env_gain"]
        densities[peak] = (step_rms ** 2 + own ** 2) / BANDWIDTH
        sweep[f"own_noise_{peak:g}"] = own
    write_parameters(folder / "sweep_settings.txt", sweep)
    ber_stop = ber_start + (BER_BITS + 2) * BIT
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        agreement = pool.submit(run_model, folder, "agreement", parameters[amplitude], THRESHOLDS[(amplitude, index)],
                                shift + starts[-1] + TAIL_BITS * BIT, clock, carrier=carrier, trace=True)
        for peak, bottom in amplitudes.items():
            runs[peak] = pool.submit(run_model, folder, f"ber_{peak:g}", parameters[peak], THRESHOLDS[(peak, index)],
                                     ber_stop, clock, density=densities[peak], comparator_noise=True,
                                     bits=(ber_start, BER_BITS, peak, bottom))
        noise = pool.submit(run_model, folder, "noise", parameters[amplitude], THRESHOLDS[(amplitude, index)],
                            shift + NOISE_STROBES * 2 * TCLK, clock, density=densities[amplitude],
                            comparator_noise=True, carrier=[(0.0, amplitude)], trace=True)
        agreement, noise = agreement.result(), noise.result()
        runs = {peak: run.result() for peak, run in runs.items()}

    least_model, idle_model = model_least(folder, "agreement", pattern_bits, [time + shift for time in starts])
    if least_path <= 0:
        raise BenchError(f"the transistors' least differentiated input is {least_path * 1e3:.2f} mV")
    errors = {peak: bit_errors(folder, f"ber_{peak:g}", ber_start, BER_BITS, ber_stop) for peak in amplitudes}
    sigma = math.hypot(max(input_noise(folder, "noise")), alone["noise_rms_v"])
    threshold = THRESHOLDS[(amplitude, index)] * lsb

    print(f"ber95 = {mf.upper_bound(errors[amplitude], BER_BITS):.4e}")
    print(f"bit_errors = {errors[amplitude]}")
    print(f"bits = {BER_BITS}")
    print(f"margin_sigma = {(least_model - threshold) / sigma:.3f}")
    print(f"ber95_3v3 = {mf.upper_bound(errors[3.3], BER_BITS):.4e}")
    print(f"bit_errors_3v3 = {errors[3.3]}")
    print(f"vdiff_error_pct = {100 * abs(least_model - least_path) / least_path:.3f}")
    print(f"least_model_mv = {least_model * 1e3:.3f}")
    print(f"least_transistors_mv = {least_path * 1e3:.3f}")
    print(f"input_noise_mv = {sigma * 1e3:.4f}")
    print(f"threshold_mv = {threshold * 1e3:.3f}")
    for peak, run in runs.items():
        tag = "" if peak == amplitude else "_3v3"
        print(f"cal_done_us{tag} = {float(run['cal_done_s']) * 1e6:.3f}")
        for channel, code in enumerate(run["trims"].split(), 1):
            print(f"trim{channel}{tag} = {int(code)}")
    for name, value in sorted(parameters[amplitude].items()):
        print(f"param_{name} = {value:.6g}")
    print(f"venv_noise_mv = {envelope[amplitude][1]['venv_noise_rms'] * 1e3:.4f}")
    print(f"lsb_mv = {lsb * 1e3:.4f}")
    print(f"offset_nominal_mv = {trips['zero'] * 1e3:.4f}")
    for seed, sample in zip(SPREAD_SEEDS, samples):
        print(f"offset_seed{seed}_mv = {sample * 1e3:.4f}")
    print(f"comparator_noise_mv = {alone['noise_rms_v'] * 1e3:.4f}")
    print(f"lsb_alone_mv = {alone['lsb_v'] * 1e3:.4f}")
    print(f"decision_delay_ns = {max(decision_delays) * 1e9:.3f}")
    print(f"simulation_s = {simulated - started:.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, CaptureError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
