# Offset bench

The offset bench (benches/offset.py with benches/offset.sp) trims the three comparators with the logic's own search and then finds each channel's trip point in reception, all in one transient. env_det, phase_gen and jiaskdiff_core are instanced by name, the carrier comes from two 1 kohm sources and the clock through a kit buffer, as in the prbs bench. demod_logic runs in d_cosim under Icarus, together with the bench's carrier controller (benches/offset_bench.sv, built by `make offset_bench`). The bench runs the search with one wait group and one group a bit, which the logic's parameters allow, so calibration ends about 1.2 us after reset.

## Stimulus

After cal_done the controller waits one frame, then searches each channel's trip point by bisection on the carrier level. A probe p moves the carrier by -p steps in the slot that ends with the channel's S_a opening and by +p steps in the slot that ends with its S_b opening, and leaves it at its mean otherwise, so venv stays near its mean at both samples. One step is 1 mV of carrier peak.

Only one window is driven at a time, five slots after the last, so a round of 16 slots serves the three channels once. venv settles to 44% of a carrier step by the end of its slot, 92.5% one slot later and 99.5% after two, so a window also takes about half of the step that ends the window before it. Driving the three overlapping windows in the same frame therefore moved each channel's input as much as its own probe did, and the search lost its bracket.

The residual search has 6 steps over ±64 codes, about ±17 mV at the comparator at tt (0.27 mV a code), so a trip point is bracketed to about 0.6 mV. Then every trim is held at zero with the half unit off (the bench overrides the logic's outputs), and a raw search of 6 steps over ±256 codes follows. With `--residual-only` the run ends after the residual search (an Icarus copy built with RawSteps = 0), which the drawn core's configuration uses.

## Figures

The comparator input is read 0.5 ns before each strobe crosses 10% of vdd, ahead of the kick-back, and the decision 20 ns after it. A trip point lies midway between the highest input decided 0 and the lowest decided 1, and is given relative to the idle input, the input at the last strobe before the search starts. Near the trip point the decisions may overlap by up to 0.5 mV (a 0 above a 1); the trip point is then the middle of the overlap and its bracket is negative. A wider overlap fails the run.

| Figure | Meaning |
|---|---|
| residual_mv | trip point after trim, with the half unit on and thr = 0, channel of largest magnitude |
| residual1_mv to residual3_mv | the same for each channel |
| raw_mv, raw1_mv to raw3_mv | trip point with every trim at zero and the half unit off |
| lsb_mv | trim step, a least-squares fit of residual minus raw against t + 1/2 over the three channels |
| state_diff_mv | idle input in reception minus the input at the last strobe before the first hold ends, channel of largest magnitude |
| state_diff_lsb | state_diff_mv in trim steps |
| code_margin | least distance of a trim code from 0 or 31 |
| bracket_mv, raw_bracket_mv | widest bracket of a residual and of a raw trip point (negative for an overlap) |
| cpu_s | user time of the ngspice process |

The script exits non-zero when a figure is missing, a measure fails, a decision is neither 0 nor 1, a decision never flips over a search, or the decisions overlap by more than 0.5 mV. A trim code of 0 or 31 is no failure, since the channel may still be trimmed: its trip point is measured, and code_margin reads 0. offset_summary.txt in the run folder holds each channel's code, idle input, state difference and trip points, also when the run fails.

## Core alone

With `--core-alone` the bench takes jiaskdiff_core from the configuration's netlist and drives venv from a source of 23 kohm with the follower's level (0.80 V), gain (0.17) and a 49 mV peak-to-peak 27.12 MHz ripple, all at tt and 2.0 V. phase_gen comes from its schematic netlist when the configuration does not list it, and the kit's cells from the kit when the header has none. The extracted netlist must keep the net names vdiff1 to vdiff3 and vdum1 to vdum3.

## Tolerance and cost

The comparator inputs float on Cs at the strobe. Before the outer plates had their ballast units (plate_ballast.md), the decisions at ngspice's default tolerance were not monotonic in the input, and the idle inputs moved by up to 7 mV between reltol 1e-3 and 1e-4, so the bench ran at 1e-4 and cost 1,200 to 1,430 s of CPU a sample. With the ballast the strobe inputs at the two tolerances agree within 0.3 mV, and the bench runs at the default tolerance. The switch edges still move with the time step at trtol 7 (edge_timing_tolerance.md); the phase_gen bench, which measures them, runs at trtol 1.

A whole run lasts about 8.6 us of simulated time: calibration 1.2 us, one idle frame, and 0.59 us for each round of the two searches. At tt on the extracted core it took 654 s of CPU, 570 s at ss_cold and 503 s at ff_hot (runs of 2026-12-23, no mismatch, before the raw search went back from 5 steps over ±128 codes to 6 over ±256). The residual-only run on the core alone is about 4.9 us.

The inputs that the probes reach still drift by a fraction of a millivolt from round to round, so a bracket can be a few tenths of a millivolt wider than the last probe step; bracket_mv gives the width, and a trip point is good to half of it.
