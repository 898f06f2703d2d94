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

The three channels, their trim devices, the balancing differentiator and the vref capacitor are drawn (layout/jiaskdiff_core.tcl) and pass DRC (KLayout and Magic), LVS and extraction in signoff/core.toml. Every bench of the demodulator simulates that core as extracted (capacitance only), with env_det and phase_gen as schematics (xschem leaves with junction areas and estimated wire loads). The corners are tt (1.8 V, vdd_hv 3.3 V, 27 C), ss_cold (ss, 1.62 V, 3.0 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 3.6 V, 125 C, low R and C). The figures come from the clean-clone `.ci/run` of 2026-12-23 on the commit "Plate ballast on each differentiator's outer plates, ..." (signoff run of signoff/jiaskdiff.toml and signoff/core.toml), and the offset rows of the whole demodulator from `signoff sim` runs by hand on the same design, as the rows say. The limit column gives the specification's limit, or says that the row is the project's own.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| bit errors, PRBS5 and runs of 1, 2, 4, 8 bits at every slot offset, 10% index, 2.0 V, threshold code 8 | 0 | 0 | 0 | 0 | prbs |
| bit errors, same at 2.56% index, threshold code 3 (stretch) | 0 | | | 0 | prbs |
| data toggles caused by channels 1, 2, 3 | 14, 4, 5 | 15, 4, 4 | 14, 4, 5 | at least 1 each (own) | prbs |
| calibration done after reset release, cycles | 37.9 | 38.0 | 37.9 | 48 | prbs |
| least differentiated input above the channel's idle input, 10% index | 22.8 mV | 13.8 mV | 23.8 mV | none | prbs |
| total power while receiving: analog 158.8 uW, logic in kit cells 20.9 uW | 179.6 uW | | | 300 uW | power |
| follower output, 2.0 and 3.3 V carrier | 0.729 to 1.034 V | 0.657 to 0.970 V | 0.817 to 1.130 V | 0.3 to 1.4 V | envelope |
| least spacing of a venv switch opening from any other switch edge | 3.91 ns | 6.01 ns | 3.09 ns | 3 ns (own) | phase_gen |
| worst S_a to S_b interval against three slots | 153 ps | 188 ps | 104 ps | 300 ps (own) | phase_gen |
| strobe after S_b opens | 2.01 to 2.22 ns | 3.11 to 3.82 ns | 1.56 to 1.58 ns | 1 to 5 ns (own) | phase_gen |
| slot clock after a clk edge | 14.8 to 15.0 ns | 22.3 to 23.2 ns | 11.8 to 11.9 ns | 11 to 25 ns (own) | phase_gen |
| comparator offset after trim, worst channel, no mismatch | 2.83 mV | 3.09 mV | 4.10 mV | 6 mV, mean and 3 sigma over 30 samples | offset, by hand |
| same, 3-sigma figure over 5 mismatch samples | 5.72 mV | not run | not run | as above | offset, by hand |
| comparator offset before trim, worst channel, no mismatch | 13.0 mV | 8.9 mV | 13.5 mV | none (stretch) | offset, by hand |
| idle input, reception against calibration, worst channel | -3.5 mV | -4.6 mV | -4.1 mV | one LSB (own aim) | offset, by hand |
| trim LSB at the comparator input | 1.61 mV | 1.18 mV | 2.32 mV | | offset, by hand |
| least distance of a trim code from 0 or 31, offset bench's shortened search (one wait group, one group a bit; the product has two and three), 2.0 V, no mismatch (5 mismatch samples) | 9 (1 to 8) | 6 | 11 | | offset, by hand |
| extracted core alone: offset after trim, 3-sigma figure over 10 samples | 5.17 mV | | | 6 mV, met | offset in signoff/core.toml |
| logic flow: violations, worst slack slow and fast with 5% derate | 0, 0.50 ns, 0.29 ns | | | 0, 0, 0 | flow |
| logic reset in Icarus: unknown outputs, misaligned releases of 60 | 0, 0 | | | 0, 0 | reset |
| real-number model against transistors, least input over the pattern (model, extracted) | 3.75% | 50.3% | 1.90% | 15% | model |
| bit error rate on the model, 95% bound over 1e6 bits, 24 dB, 2.0 V, code 8 | 2.74e-2 | 1.24e-1 | 1.73e-2 | 1e-4 | model |
| same at 3.3 V, code 13 | 2.23e-2 | 1.23e-1 | 1.53e-2 | 1e-4 (own) | model |
| margin of the least input over the threshold, in sigma of the noise at the comparator | 7.1 | 9.4 | 5.6 | printed | model |
| trim step at the comparator input, channel 1 in the extracted core | 1.26 mV | 0.43 mV | 1.77 mV | | model |
| logic testbench around the model: failures in 122,207 checks | 0 | | | 0 | logic |

The offset rows are by hand: `signoff sim benches/offset.toml offset --corner CORNER --samples 0` for the rows without mismatch, `--samples 5` for the 3-sigma figure.

The stretch point at 2.56% index decodes without errors in CI, with a least input of 5.49 mV above idle at tt, but a trial with ngspice's device bypass, which skips a transistor's evaluation while its voltages move by less than about 1 mV, gave 3 errors there: its margin is of that size (doc/notes/solver_bypass.md).

The bench trims and measures all three channels in one transient on phase_gen, env_det and the extracted core, at 8 to 19 CPU-minutes a sample (the figure grows with the load of the machine), so the 90 samples of the specification's offset rows (30 at each corner) are not run in CI, and those rows stand open in signoff/pending with these figures and the attempts of doc/notes/offset_residual_attempts.md. Five mismatch samples at tt (`--samples 5`) gave a 3-sigma figure of 5.72 mV (sample figures 3.54 to 4.80 mV), and one trim code came within 1 of the end of its range, because the raw offset has a systematic part of 8 to 13 mV; ss_cold and ff_hot have had no mismatch run. At ss_cold the product's calibration can end next to the end of its trim range without mismatch (3.3 V carrier) and at the end of it with mismatch, so the offset rows there rest on less room than the table's code margin of 6. The drawn core's own row, core_offset_residual, runs in CI (signoff/core.toml): the same bench on the extracted core alone, ending after the residual search, gave a 3-sigma figure of 5.17 mV over 10 samples at tt (sample figures 2.07 to 4.37 mV) against 6 mV. The crossings run (doc/crossings.md) holds every phase_gen row at every crossing after the late taps moved to 118 um. Switch settling at the slot end with the real comparators and venv forced to 0.3 and 1.4 V is at most 0.71 mV at tt and 0.33 mV at ff_hot, but 3.1 to 3.3 mV (S_a) and 19.4 to 20.3 mV (S_c) at ss_cold and 1.2 and 2.0 mV at the ss_rc_low crossing, over the 1 mV budget, as signoff/pending records.

Time of one run, from the runs above; the by-hand runs were made while the machine ran up to two to three times as many jobs as it has cores, and in the CI run the two configurations shared its 8 cores, so the wall times there are upper bounds of the CPU time:

| Bench | Run | Time |
|---|---|---|
| prbs, one point | clean-clone CI run, the core's configuration at a lower priority | 20 to 22 minutes of wall time; 48 to 54 minutes in two clean-clone CI runs of 2026-12-24, and 2,083 s beside one other on the idle machine |
| power, both decks | clean-clone CI run, as above | 17 minutes of wall time (analog deck 11.0, logic deck 6.3); the logic deck alone 466 s of CPU by hand; 42 to 45 minutes in the same two runs, and 1,664 s beside the two prbs points on the idle machine |
| envelope, one point | CI run before the ballast | 70 to 110 s of CPU |
| phase_gen, one corner | crossings run | about 75 s of CPU |
| offset, whole demodulator, one sample | by hand, 3 to 8 jobs beside it; mismatch samples with 20 | CPU (cpu_s): 654 to 860 s at tt, 570 to 831 s at ss_cold, 503 to 704 s at ff_hot; 1,111 to 1,152 s for the mismatch samples at tt |
| offset, core alone, residual only, one sample | clean-clone CI run | 366 to 441 s of CPU (the bench's cpu_s); 699 to 849 s in the clean-clone CI run of 2026-12-24 that passed |
| flow | CI run before the ballast | about 3 minutes of CPU |
| reset | CI run before the ballast | under 1 s of CPU |
| model, one corner | by hand with up to 9 simulations on 8 cores; clean-clone CI run above | 360 to 430 s of wall time by hand, 720 to 840 s in CI; 806 to 1,108 s of CPU (the bench's cpu_s, its simulations included); 1,853 to 2,203 s of CPU and 21 to 26 minutes of wall time in the same two runs |
| logic | by hand | about 25 s of CPU, almost all of it the Verilator build |

`.ci/run` runs the two configurations at once and prints its wall time at the end. On the machine that ran CI on 2026-12-24 (8 cores at 2.0 GHz) it took 4,282 and 4,442 s in two clean-clone runs of the documents on the trim codes' room and 4,753 s in the CI of record, over the limit of 45 minutes, and in each the core's first five offset samples timed out at the bench's limit of 30 minutes while they waited at the lower priority; the limit is now 90 minutes, so that they finish and add their CPU to the run. With it, the clean-clone run of the commit "CI: the core's offset samples get 90 minutes, ..." passed in 4,866 s (the demodulator's spec 3,453 s and faults 1,176 s, the core's spec 4,698 s), and the run of the next commit, which changed documents alone, in 5,240 s (spec 3,850 s and faults 1,172 s, the core's spec 5,070 s). Every simulation there took about twice its CPU of 2026-12-23 (the model bench 1,853 to 2,203 s of cpu_s against 806 to 1,108 s, a core offset sample 699 to 849 s against 366 to 441 s), and the cores were full for most of the run. The run cannot end under about 55 minutes on that machine: the two prbs points at tt took 2,083 s of wall time side by side on the otherwise idle machine (`signoff sim signoff/jiaskdiff.toml prbs --corner tt`), the power bench 1,664 s beside them, and signoff starts the planted faults, whose model benches took 913 to 1,029 s, only after the last spec run. The CI wall time stands in signoff/pending. On the machine of 2026-12-23 the clean-clone run took 2,534 s (the demodulator's spec 1,746 s and faults 570 s). The demodulator's configuration starts its first 11 runs at once, so that all four prbs points start at the beginning; the core's runs at a lower priority, its 10 offset samples five at a time. Before the model bench the same design took 1,665 to 2,094 s with both at equal priority, 1,630 s with the core's lower but eight samples at a time, and 1,905 s with all ten at once, which made every run about a quarter slower. ngspice's device bypass would have cut the prbs points by a third, but it moved the decisions near the threshold (doc/notes/solver_bypass.md), and the decks do not use it.

## Real-number model

rtl/model holds the view that a tag's chip simulations use: env_det as its divider gain, two poles, level shift, output resistance against the switched load and 27.12 MHz ripple; each sc_diff as its sampled difference with the capacitive division, pedestals and idle input; each latch_comp as its offset, trim step, half unit and input noise; phase_gen as its edges in each slot; and the product's own demod_logic. The model bench (benches/model.py, `signoff sim signoff/jiaskdiff.toml model --corner C`) takes the parameters from env_det, phase_gen, latch_comp and the extracted core at the corner it is given, writes them, and runs the model. It compares the least differentiated input over the prbs pattern with the transistors' figure at the same corner and phases, counts bit errors over 1e6 bits at 24 dB at 2.0 and 3.3 V, and prints the margin in sigma beside them. Noise comes from .noise, so every noise figure is an estimate. The model's rows above come from the clean-clone CI run of 2026-12-23 on the commit "Model: say what the crest timing stands for, and that its fix is partial", whose figures the CI run of this commit repeats, since every run of the bench is deterministic. `make model-sweeps` sweeps the model over SNR, threshold code, index and the clock's phase against the carrier, and calibrates 1,000 offset samples (doc/model_sweeps.md). doc/datasheet.md is the datasheet, with curves from `make plots`.

The logic testbench (benches/logic_bench.sv, bench logic) runs demod_logic inside the model with offsets of -6.5, +3.5 and +11.5 steps and checks the trim codes against them, the threshold's sign against data, data held at 1 until cal_done, no data edge without a decision that asked for it, reset in every slot and a random pattern without errors.

## Open items

The bit error rate on the model at 24 dB misses its limit of 1e-4 at every corner, at 2.0 V with code 8 and at 3.3 V with code 13, mostly through false toggles: the threshold sits only 2.5 sigma of the noise at the comparator input at tt. The best of three attempts, code 15 at tt, gave 1.27e-3 (doc/notes/ber_model_attempts.md). The model agrees with the transistors at tt and ff_hot but not at ss_cold, where S_c and S_a do not settle in their slots (doc/notes/model_agreement_attempts.md). The offset rows over 30 mismatch samples at each corner do not run in CI; at ss_cold the product's calibration can end next to the end of its trim range without mismatch (3.3 V carrier) and at the end of it with mismatch. Switch settling misses its 1 mV budget at ss_cold, and the trim step does not track the envelope step over the corners. CI took 71 to 87 minutes in the runs of 2026-12-24 on 8 cores at 2.0 GHz, over its limit of 45. Each stands in signoff/pending with its figures.

## Setup and commands

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with its Verilator support (vlnggen), xschem, Yosys, Icarus Verilog and `signoff`, the sign-off command installed on the build machines. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, with its reason.

```
make all && signoff sim signoff/jiaskdiff.toml prbs --corner tt    # the whole demodulator at the typical corner
make all && make test                                              # the measurement tests
```

`make test` installs pytest (requirements-test.txt) into a virtual environment under build/venv on its first run. `signoff run signoff/jiaskdiff.toml` runs every bench at every corner on the extracted core (`make all` draws and writes it), `signoff run signoff/core.toml` checks the drawn core alone, and `.ci/run` does what CI does and prints its wall time. The offset bench on the whole demodulator runs by hand, `signoff sim benches/offset.toml offset --corner tt --samples 0`; signoff/core.toml runs its residual-only copy on the core alone. `make crossings` runs the crossings. `make model-sweeps` runs the model's sweeps, `make plots` the datasheet's curves from them and `make schematics` the pictures of the wired schematics, all outside CI.

The prbs pattern is written by `benches/make_prbs.py`, together with the bench's timing file (bit period, start, stretched bits and the data latency window that the bit-error counter accepts, 40 to 180 ns). In CI the pattern runs in four segments, each one slot later than the one before, so that every slot phase and every channel is exercised. `make prbs-phases` runs the whole pattern at each of the four slot offsets, at 2.0 and 3.3 V and tt, in build/prbs_phases; it is not part of CI, and its results are in doc/prbs_phases.md.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | antiphase half-wave-rectified ASK, 2.0 to 3.3 V peak, each through 1 kohm |
| ibias | in | 2 uA sunk by the block from vdd_hv |
| vref | in | comparator reference, 0.9 V, decoupled on chip by 5 pF |
| clk | in | 13.56 MHz recovered clock |
| rst_n | in | reset, active low; calibration starts at its release |
| thr[3:0] | in | threshold in trim steps: 8 at 2.0 V and 10% index, 13 at 3.3 V and 10%, 3 at 2.0 V and 2.56% (doc/notes/threshold_code.md) |
| data | out | demodulated data, 1 for the high carrier level, held at 1 until cal_done |
| cal_done | out | calibration finished |
| trim1[4:0] to trim3[4:0] | out | calibrated 5-bit codes of the three comparators (SPICE ports trim1_0 to trim3_4) |
| vdd_hv, vdd, vss | supply | 3.0 to 3.6 V envelope path, 1.62 to 1.98 V the rest, ground |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (env_det, sc_diff and latch_comp drawn with wires, doc/*.svg from `make schematics`), phase_gen and its gates, and symbols of every leaf, jiaskdiff_core and jiaskdiff |
| spice/ | jiaskdiff_core (three channels, the balancing differentiator and the vref capacitor) and the top, jiaskdiff |
| layout/ | the Magic script of jiaskdiff_core (`make layout`, `make layout-png` for doc/jiaskdiff_core.png) |
| rtl/ | demod_logic and its d_cosim wrapper; rtl/model, the real-number model of env_det, sc_diff, latch_comp and phase_gen around demod_logic |
| benches/ | ngspice decks and command benches: prbs, phase_gen, envelope, offset, power, model (with model_comparator.py and the model's testbench model_tb.sv), logic (logic_bench.sv), reset, flow; model_sweep.py; the d_cosim view of the logic (logic_cosim.spice); offset.toml for the offset bench by hand |
| crossings/ | configuration of the crossing corners, run by `make crossings` outside CI |
| tools/ | bit-error counter, prbs and model figures, the strict reader of wrdata and timing files, netlist conversion for the power bench, the datasheet's curves |
| tests/ | tests of the measurement code, their cases, planted faults |
| signoff/ | configurations of the demodulator (models) and of the drawn core (analog), the locked limits' copies, pending list |
| doc/ | datasheet, design review, crossings, model sweeps, design notes, schematic pictures, curves and layout plot |
