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

All figures come from the schematic (xschem leaves with junction areas and estimated wire loads, SPICE above them), at tt (1.8 V, vdd_hv 3.3 V, 27 C) unless the row says otherwise (ss_cold is ss, 1.62 V, 3.0 V, -40 C, high R and C; ff_hot is ff, 1.98 V, 3.6 V, 125 C, low R and C), from `signoff sim signoff/jiaskdiff.toml BENCH --corner tt` runs of 2026-12-22. Nothing is drawn or extracted yet. The limit column gives the specification's limit; rows still open stand in signoff/pending.

| Figure | Value | Limit | Bench, CPU time on one core |
|---|---|---|---|
| bit errors, PRBS5 and runs of 1, 2, 4, 8 bits at every slot offset, 10% index, 2.0 V | 0 at tt; 0 at ss_cold and ff_hot with the earlier pattern at one slot offset | 0 | prbs, about 10 min a point |
| bit errors, same at 2.56% index (stretch) | 2 at tt (a false rise late in the run of eight zeros, at slot offset 3) | 0 | prbs |
| data toggles caused by channels 1, 2 and 3, 10% index | 9, 6, 8 at tt | at least 1 each | prbs |
| calibration done after reset release | 37.9, 38.0, 37.8 cycles at tt, ss_cold, ff_hot | 48 | prbs |
| least differentiated input at a strobe above the channel's idle input, 10% index | 57.3 mV, 89.1% of the 64.3 mV envelope step | none | prbs |
| follower output, 2.0 V and 3.3 V carrier | 0.734 to 1.086 V | 0.3 to 1.4 V | envelope, 18 s a point |
| switch settling at the slot end, S_a, S_b, S_c, venv 0.3 V and 1.4 V | 0.11, 0.05, 0.13 mV | 1 mV | envelope |
| envelope detector power from vdd_hv, ibias included | 38.5 uW | | envelope |
| total power while receiving: analog supplies 100.8 uW, logic in kit cells 22.1 uW | 122.8 uW | 300 uW | power, about 5 min and 17 min for its two decks |
| comparator offset before trim, no mismatch | -10.3 mV | stretch | offset, about 2.5 min a sample |
| comparator offset after trim, no mismatch | -8.0 mV | 6 mV, 3 sigma over mismatch | offset |
| trim LSB at the comparator input | 2.65 mV | | offset |
| logic flow: violations, worst slack slow and fast with 5% derate | 0, 0.50 ns, 0.29 ns | 0, 0, 0 | flow, about 3 min |
| logic reset in Icarus: unknown outputs, misaligned releases of 60 | 0, 0 | 0, 0 | reset, under 1 s |

The least differentiated input is taken above each channel's idle input (its input at strobes away from any transition), because calibration trims out that idle level. At tt the idle inputs are -20.7, -34.2 and -21.7 mV on channels 1, 2 and 3. The offset row misses its limit at tt and is open; signoff/pending gives its state. The power figures come from `signoff sim signoff/jiaskdiff.toml power --corner tt`.

## Setup and commands

The project needs the SKY130 kit under `$PDK_ROOT` (sky130A), ngspice 45 with its Verilator support (vlnggen), xschem, Yosys, Icarus Verilog and `signoff`, the sign-off command installed on the build machines. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure stands in signoff/pending, with its reason.

```
make all && signoff sim signoff/jiaskdiff.toml prbs --corner tt    # the whole demodulator at the typical corner
make all && make test                                              # the measurement tests
```

`make test` installs pytest (requirements-test.txt) into a virtual environment under build/venv on its first run. `signoff run signoff/jiaskdiff.toml` runs every bench at every corner, and `.ci/run` does what CI does.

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
