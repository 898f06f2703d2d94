# jiaskdiff

jiaskdiff is a self-calibrating ASK demodulator for the 13.56 MHz interface of a batteryless NFC sensor tag in SKY130. It recovers 6.78 Mb/s data at a 10% modulation index from two antiphase half-wave-rectified carrier inputs. An envelope detector feeds three switched-capacitor differentiators that sample every two clock cycles and differentiate one and a half cycles later, one slot apart, using both clock edges. Each differentiator drives a dynamic latch comparator with binary-weighted trim devices. A small SystemVerilog logic trims every comparator's offset at power-up by a 5-bit successive-approximation search, then applies the threshold code with the sign of the present data bit, so each comparator watches only for the transition that would change the output. Data toggles when any channel fires.

```
 vinp ─┐                ┌──────── core ───────────────────────────┐
       ├─ env_det ─ venv┼─ sc_diff 1 ─ vdiff1/vdum1 ─ latch_comp 1 ┼─┐
 vinn ─┘  (vdd_hv)      ├─ sc_diff 2 ─ vdiff2/vdum2 ─ latch_comp 2 ┼─┼─ decisions
 ibias ─────┘           ├─ sc_diff 3 ─ vdiff3/vdum3 ─ latch_comp 3 ┼─┘     │
 vref ──────────────────┤                 ▲ trims                  │       │
                        └─────────────────┼────────────────────────┘       │
 clk, rst_n ─ phase_gen ─ switch phases, strobes, slot clock, slot0        │
 thr[3:0] ─ demod_logic ─ data, cal_done, trim1..3[4:0] ◄───────────────────┘
```

## Results

The three channels, their trim devices, the balancing differentiator and the vref capacitor are drawn (layout/jiaskdiff_core.tcl) and pass DRC (KLayout and Magic), LVS and extraction in signoff/core.toml. Every bench of the demodulator simulates that core as extracted (capacitance only), with env_det and phase_gen as schematics (xschem leaves with junction areas and estimated wire loads). The corners are tt (1.8 V, vdd_hv 3.3 V, 27 C), ss_cold (ss, 1.62 V, 3.0 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 3.6 V, 125 C, low R and C). The figures come from the clean-clone `.ci/run` of 2026-12-23 (signoff run of signoff/jiaskdiff.toml) unless the row names another run. The limit column gives the specification's limit, or says that the row is the project's own.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| bit errors, PRBS5 and runs of 1, 2, 4, 8 bits at every slot offset, 10% index, 2.0 V | 0 | 0 | 0 | 0 | prbs |
| bit errors, same at 2.56% index (stretch) | 8 | | | 0 | prbs |
| data toggles caused by channels 1, 2, 3 | 14, 4, 5 | 14, 6, 3 | 16, 4, 3 | at least 1 each (own) | prbs |
| calibration done after reset release, cycles | 37.9 | 38.0 | 37.9 | 48 | prbs |
| least differentiated input above the channel's idle input, 10% index | 32.1 mV | 24.2 mV | 33.9 mV | none | prbs |
| total power while receiving: analog 161.0 uW, logic in kit cells 21.6 uW | 182.6 uW | | | 300 uW | power |
| follower output, 2.0 and 3.3 V carrier | 0.718 to 1.039 V | 0.655 to 0.979 V | 0.805 to 1.136 V | 0.3 to 1.4 V | envelope |
| least spacing of a venv switch opening from any other switch edge | 4.12 ns | 6.03 ns | 3.27 ns | 3 ns (own) | phase_gen |
| worst S_a to S_b interval against three slots | 153 ps | 186 ps | 104 ps | 300 ps (own) | phase_gen |
| strobe after S_b opens | 2.00 to 2.21 ns | 3.10 to 3.82 ns | 1.55 to 1.58 ns | 1 to 5 ns (own) | phase_gen |
| slot clock after a clk edge | 14.8 to 15.0 ns | 22.3 to 23.2 ns | 11.8 to 11.9 ns | 11 to 25 ns (own) | phase_gen |
| comparator offset after trim, worst channel, no mismatch | 16.5 mV | no trip point on channel 3 | 23.1 mV | 6 mV, 3 sigma over 30 samples | offset, by hand |
| idle input, reception against calibration | -13.0 mV | -8 to -11 mV | -11.5 mV | one LSB (own aim) | offset, by hand |
| trim LSB at the comparator input | 2.25 mV | | | | offset, by hand |
| logic flow: violations, worst slack slow and fast with 5% derate | 0, 0.50 ns, 0.29 ns | | | 0, 0, 0 | flow |
| logic reset in Icarus: unknown outputs, misaligned releases of 60 | 0, 0 | | | 0, 0 | reset |

The offset rows come from `signoff sim ... offset --corner CORNER --samples 0` runs of 2026-12-23, made while the bench was still listed in signoff/jiaskdiff.toml (it now runs through benches/offset.toml) and while the comparator was being resized (see doc/notes/offset_residual_attempts.md). That bench trims and measures all three channels in one transient on phase_gen, env_det and the core, but costs 1,200 to 1,430 s of CPU a sample at the tolerance (reltol 1e-4) that keeps its decisions monotonic, so CI does not run it and the offset rows stand open in signoff/pending. Its trip points are bracketed only to 1 to 16 mV. The crossings run (doc/crossings.md) met every follower and prbs row and missed the project's own edge-spacing row at ff_hot_low. Switch settling at the slot end with the real comparators is 0.34 (S_a), 0.02 (S_b) and 0.62 mV (S_c) at tt and at most 0.36 mV at ff_hot, but 3.2 mV (S_a) and 16.6 mV (S_c) at ss_cold, over the 1 mV budget, as signoff/pending records.

CPU time on one core, from the runs above: prbs about 13 minutes a point, power about 27 minutes for its two decks, envelope about 70 to 110 s a point, phase_gen about 60 s a corner, flow about 3 minutes, reset under 1 s, and the offset bench 20 to 24 minutes a sample. The clean-clone `.ci/run` of 2026-12-23 took 1,832 s of wall time on 8 cores, just over the 30-minute aim, with the power bench's two decks as its longest path.

## Setup and commands

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with its Verilator support (vlnggen), xschem, Yosys, Icarus Verilog and `signoff`, the sign-off command installed on the build machines. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, with its reason.

```
make all && signoff sim signoff/jiaskdiff.toml prbs --corner tt    # the whole demodulator at the typical corner
make all && make test                                              # the measurement tests
```

`make test` installs pytest (requirements-test.txt) into a virtual environment under build/venv on its first run. `signoff run signoff/jiaskdiff.toml` runs every bench at every corner on the extracted core (`make all` draws and writes it), `signoff run signoff/core.toml` checks the drawn core alone, and `.ci/run` does what CI does and prints its wall time. The offset bench runs by hand, `signoff sim benches/offset.toml offset --corner tt --samples 0`, and `make crossings` runs the crossings.

The prbs pattern is written by `benches/make_prbs.py`, together with the bench's timing file (bit period, start, stretched bits and the data latency window that the bit-error counter accepts, 40 to 180 ns). In CI the pattern runs in four segments, each one slot later than the one before, so that every slot phase and every channel is exercised. `make prbs-phases` runs the whole pattern at each of the four slot offsets, at 2.0 and 3.3 V and tt, in build/prbs_phases; it is not part of CI.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | antiphase half-wave-rectified ASK, 2.0 to 3.3 V peak, each through 1 kohm |
| ibias | in | 2 uA sunk by the block from vdd_hv |
| vref | in | comparator reference, 0.9 V, decoupled on chip by 5 pF |
| clk | in | 13.56 MHz recovered clock |
| rst_n | in | reset, active low; calibration starts at its release |
| thr0..thr3 | in | threshold in trim LSBs: 12 at 10% index, 3 at 2.56% |
| data | out | demodulated data, 1 for the high carrier level, held at 1 until cal_done |
| cal_done | out | calibration finished |
| trim1_0..trim3_4 | out | calibrated 5-bit codes of the three comparators |
| vdd_hv, vdd, vss | supply | 3.0 to 3.6 V envelope path, 1.62 to 1.98 V the rest, ground |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics: env_det, sc_diff, latch_comp, phase_gen and its gates |
| spice/ | jiaskdiff_core (three channels, the balancing differentiator and the vref capacitor) and the top, jiaskdiff |
| layout/ | the Magic script of jiaskdiff_core (`make layout`, `make layout-png` for doc/jiaskdiff_core.png) |
| rtl/ | demod_logic and its d_cosim wrapper |
| benches/ | ngspice decks and command benches: prbs, phase_gen, envelope, offset, power, reset, flow; the d_cosim view of the logic (logic_cosim.spice); offset.toml for the offset bench by hand |
| crossings/ | configuration of the crossing corners, run by `make crossings` outside CI |
| tools/ | bit-error counter, prbs figures, the strict reader of wrdata and timing files, netlist conversion for the power bench |
| tests/ | tests of the measurement code, their cases, planted faults |
| signoff/ | configurations of the demodulator (models) and of the drawn core (analog), the locked limits' copies, pending list |
| doc/ | design review, crossings, design notes, layout plot |
