# jiaskdiff datasheet

jiaskdiff demodulates the 10% ASK of a 13.56 MHz NFC carrier at 6.78 Mb/s for a batteryless sensor tag in SKY130. Two antiphase half-wave-rectified carrier inputs are summed into an envelope detector (env_det) whose source follower drives venv. Three switched-capacitor differentiators (sc_diff) sample venv every two clock cycles and differentiate one and a half cycles later, one slot apart, using both clock edges. Each differentiator drives a dynamic latch comparator (latch_comp) with binary-weighted trim devices on its integrating nodes. phase_gen makes the switch phases and strobes from clk. The logic (demod_logic) trims each comparator by a 5-bit successive-approximation search with the differentiator's S_b held, then applies the threshold code thr with the sign of the present data bit, so each comparator watches only for the transition that would change data, and data toggles when any channel fires.

## Ports

| Port | Direction | Function |
|---|---|---|
| vinp, vinn | in | antiphase half-wave-rectified ASK, 2.0 to 3.3 V peak, each through 1 kohm |
| ibias | in | 2 uA sunk by the block from vdd_hv |
| vref | in | comparator reference, 0.9 V, decoupled on chip by 5 pF |
| clk | in | 13.56 MHz recovered clock, 1 ns edges |
| rst_n | in | reset, active low; calibration starts at its release |
| thr[3:0] | in | threshold in trim steps (table below) |
| data | out | demodulated data, 1 for the high carrier level, held at 1 until cal_done |
| cal_done | out | calibration finished |
| trim1[4:0], trim2[4:0], trim3[4:0] | out | calibrated codes of the three comparators, 16 at the centre |
| vdd_hv, vdd, vss | supply | envelope path, the rest, ground |

The xschem symbols (xschem/jiaskdiff.sym and the leaves) list bus bits from bit 0 up, as the SPICE ports trim1_0 to trim1_4 run.

| Carrier | thr |
|---|---|
| 2.0 V, 10% index | 8 |
| 3.3 V, 10% index | 13 |
| 2.0 V, 2.56% index | 3 |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdd | 1.62 | 1.8 | 1.98 | V |
| vdd_hv | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 125 | C |
| carrier peak | 2.0 | | 3.3 | V |
| modulation index (A - B) / (A + B) | 2.56 | 10 | | % |
| clk | | 13.56 | | MHz |

The corners are tt (1.8 V, 3.3 V, 27 C), ss_cold (ss, 1.62 V, 3.0 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 3.6 V, 125 C, low R and C).

## Electrical characteristics

The view column says where a figure comes from: "extracted" is env_det and phase_gen as schematics with the core drawn and extracted, "model" is the real-number model (rtl/model) on parameters taken from those blocks at the same corner. The CI run is the clean-clone `.ci/run` of 2026-12-23 on the commit "Plate ballast on each differentiator's outer plates, ..."; the model runs are the model bench in the clean-clone CI run of 2026-12-23 on the commit "Model: say what the crest timing stands for, ..." (CI where the table says so) and its runs by hand with `signoff sim signoff/jiaskdiff.toml model --corner C` on the same day (model), before the core's load on venv was measured at 1 MHz, which moved only the figures that the table takes from CI.

| Parameter | ss_cold | tt | ff_hot | Limit | View | Run |
|---|---|---|---|---|---|---|
| bit errors, PRBS5 and runs of 1 to 8 bits at every slot offset, 2.0 V, 10% | 0 | 0 | 0 | 0 | extracted | CI |
| least differentiated input above idle, 10% index | 13.8 mV | 22.8 mV | 23.8 mV | | extracted | CI |
| follower output, 2.0 to 3.3 V carrier | 0.657 to 0.970 V | 0.729 to 1.034 V | 0.817 to 1.130 V | 0.3 to 1.4 V | extracted | CI |
| envelope gain, venv step over carrier step | 0.173 | 0.174 | 0.179 | | model parameters | model |
| envelope poles to the follower gate | 23.4, 9.2 ns | 19.3, 7.2 ns | 16.4, 5.4 ns | 20 ns or less each (architecture) | model parameters | model |
| follower output resistance at 1 MHz | 30.7 kohm | 38.5 kohm | 49.8 kohm | | model parameters | model |
| trim step at the comparator input, channel 1 in the core | 0.43 mV | 1.26 mV | 1.77 mV | | extracted | model |
| comparator offset, three mismatch seeds of channel 1 | -1.3, 2.7, -0.1 mV | -4.0, 3.6, -1.6 mV | -7.8, 0.0, -5.7 mV | | extracted | model |
| comparator input noise (estimate from .noise) | 0.33 mV | 0.44 mV | 0.59 mV | | schematic | model |
| envelope output noise, 10 kHz to 6.78 MHz (estimate from .noise) | 0.74 mV | 0.82 mV | 0.92 mV | | schematic | model |
| least input, model against transistors, same pattern and phases | 50.3% | 3.75% | 1.90% | 15% | model, extracted | CI |
| bit error rate, 95% bound over 1e6 bits, 24 dB, 2.0 V, thr 8 | 1.24e-1 | 2.74e-2 | 1.73e-2 | 1e-4 | model | CI |
| same at 3.3 V, thr 13 | 1.23e-1 | 2.23e-2 | 1.53e-2 | 1e-4 (own) | model | CI |
| margin of the least input over the threshold | 9.4 sigma | 7.1 sigma | 5.6 sigma | | model | CI |
| comparator offset after trim, worst channel, no mismatch | 3.09 mV | 2.83 mV | 4.10 mV | 6 mV, 3 sigma over 30 samples | extracted | offset bench by hand |
| strobe after S_b opens | 3.11 to 3.82 ns | 2.01 to 2.22 ns | 1.56 to 1.58 ns | 1 to 5 ns (own) | schematic | CI |
| slot clock after a clk edge | 22.3 to 23.2 ns | 14.8 to 15.0 ns | 11.8 to 11.9 ns | 11 to 25 ns (own) | schematic | CI |

Every noise figure is an estimate from .noise, because ngspice's devices are silent in transient. The model adds the input noise, the envelope detector's own noise referred to its input, and each comparator's noise at its strobe.

## Calibration and timing

Calibration starts at the release of rst_n and ends 37.9 clock cycles later at tt (38.0 at ss_cold, 37.9 at ff_hot, CI run), against 48 cycles of preamble. Each channel's hold ends at the end of its own sample slot, so its first differentiation in reception is a whole one. The latency from a carrier change to its data edge is 58 to 139 ns on transistors over the bit phase, and the bit-error counter accepts 40 to 180 ns.

## Power

Total power while receiving at tt is 179.6 uW (analog 158.8 uW, the logic in kit cells 20.9 uW), against 300 uW (CI run).

## Curves

![venv and the three differentiated inputs over the pattern](plot_pattern.png)

venv and each channel's vdiff - vdum on transistors over the first 16 bits of the prbs pattern at tt, with the model's input at its strobes as circles (model bench run at tt, `python3 tools/datasheet_plots.py`).

![trip point before and after trim](plot_offsets.png)

Trip point against the held input before and after the model's calibration, 1,000 samples of three channels with offsets drawn from the spread of the three seeds at tt (`make model-sweeps`, build/model_sweeps/tt/population.csv). The offset rows over 30 samples of the extracted channel have not run, so the curve is the model's.

![bit error rate against SNR](plot_ber_snr.png)

Bit error rate against SNR on the model at tt, 2e5 bits a point (`make model-sweeps`).

![layout of the core](jiaskdiff_core.png)

The drawn core (layout/jiaskdiff_core.tcl).

## Planted faults

Four deliberate faults are patches that signoff applies to a copy, each caught by a row: the replica stack under env_det's divider foot wired as one diode (follower_low), the follower's sink drawn at a third of its width (model_agreement read 22.1% at tt against 7.2% by hand; signoff counts the catch only once the row is met at every corner, so it stands in signoff/pending), a sampling capacitor unit drawn on the dummy side of the core (layout check), and the logic's slot count off by one (reset_alignment).

## Open items

The bit error rate at 24 dB misses its 1e-4 limit at every corner by two orders of magnitude or more, mostly through false toggles on noise, because threshold code 8 sits only 2.5 sigma of the noise at tt. The model and the transistors disagree at ss_cold, where the switches do not settle in their slots. The offset rows over 30 mismatch samples at each corner have not run in CI. S_c and S_a leave more than 1 mV unsettled at ss_cold, and the trim step does not track the envelope step over the corners. signoff/pending holds each of these with its figures.
