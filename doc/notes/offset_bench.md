# Offset bench

The offset bench (benches/offset.py with benches/offset.sp) trims the three comparators with the logic's own search and then finds each channel's trip point in reception, all in one transient. env_det, phase_gen and jiaskdiff_core are instanced by name, the carrier comes from two 1 kohm sources and the clock through a kit buffer, as in the prbs bench. demod_logic runs in d_cosim under Icarus, together with the bench's carrier controller (benches/offset_bench.sv, built by `make offset_bench`). The bench runs the search with one wait group and one group a bit, which the logic's parameters allow, so calibration ends about 1.2 us after reset.

## Stimulus

After cal_done the controller waits one frame, then searches each channel's trip point by bisection on the carrier level. A probe p moves the carrier by -p steps in the slot that ends with the channel's S_a opening and by +p steps in the slot that ends with its S_b opening, and leaves it at its mean otherwise, so venv stays near its mean at both samples. One step is 1 mV of carrier peak.

Only one window is driven at a time, five slots after the last, so a round of 16 slots serves the three channels once. venv settles to 44% of a carrier step by the end of its slot, 92.5% one slot later and 99.5% after two, so a window also takes about half of the step that ends the window before it. Driving the three overlapping windows in the same frame therefore moved each channel's input as much as its own probe did, and the search lost its bracket.

The residual search has 7 steps over ±96 codes, about ±26 mV at the comparator at tt (0.27 mV a code). Then every trim is held at zero with the half unit off (the bench overrides the logic's outputs), and a raw search of 6 steps over ±256 codes follows.

## Figures

The comparator input is read 0.5 ns before each strobe crosses 10% of vdd, ahead of the kick-back, and the decision 20 ns after it. A trip point lies midway between the highest input decided 0 and the lowest decided 1, and is given relative to the idle input, the input at the last strobe before the search starts.

| Figure | Meaning |
|---|---|
| residual_mv | trip point after trim, with the half unit on and thr = 0, channel of largest magnitude |
| residual1_mv to residual3_mv | the same for each channel |
| raw_mv, raw1_mv to raw3_mv | trip point with every trim at zero and the half unit off |
| lsb_mv | trim step, a least-squares fit of residual minus raw against t + 1/2 over the three channels |
| state_diff_mv | idle input in reception minus the input at the last strobe before the first hold ends, channel of largest magnitude |
| state_diff_lsb | state_diff_mv in trim steps |
| code_margin | least distance of a trim code from 0 or 31 |
| bracket_mv, raw_bracket_mv | widest bracket of a residual and of a raw trip point |
| cpu_s | user time of the ngspice process |

The script exits non-zero when a figure is missing, a measure fails, a decision is neither 0 nor 1, a decision never flips over a search, the decisions are not monotonic in the input, or a trim code ends at 0 or 31. offset_summary.txt in the run folder holds each channel's code, idle input, state difference and trip points, also when the run fails.

## Core alone

With `--core-alone` the bench takes jiaskdiff_core from the configuration's netlist and drives venv from a source of 23 kohm with the follower's level (0.80 V), gain (0.17) and a 49 mV peak-to-peak 27.12 MHz ripple, all at tt and 2.0 V. phase_gen comes from its schematic netlist when the configuration does not list it, and the kit's cells from the kit when the header has none. The extracted netlist must keep the net names vdiff1 to vdiff3 and vdum1 to vdum3.

## Limits

The comparator inputs float on Cs at the strobe, and both fall by about 390 mV when the tail turns on. The latch resolves about 8 ns later, while the integrating nodes collapse and the inputs swing back by up to 50 mV differentially, so the decision depends on how that transient is integrated. At ngspice's default tolerance with a 0.5 ns step limit the decisions were not monotonic in the input at tt, ss_cold and ff_hot. At reltol 1e-4 they were monotonic on all three channels at tt, so the bench runs at 1e-4. The switch edges also move with the time step at looser tolerances (see edge_timing_tolerance.md).

The idle inputs depend on the tolerance as well. With the earlier comparator (input pair 2/0.5), channel 1 read in calibration at tt -11.8 mV at reltol 1e-4, -19.0 mV at 1e-3 and -11.7 mV at 3e-3 with a 0.5 ns step limit, and -18.5 mV at 3e-3 with a 2 ns limit.

The inputs that the probes reach drift from round to round by a few millivolts, as the dummy's floating outer plate follows the carrier pattern, so the bisection can end with a bracket of several millivolts. bracket_mv gives the width, and a trip point is good to half of it.

A run lasts about 9.7 us of simulated time, of which calibration takes 1.2 us and each search round 0.59 us. At reltol 1e-4 that costs about 170 s of CPU per microsecond, near 28 minutes a sample at tt.
