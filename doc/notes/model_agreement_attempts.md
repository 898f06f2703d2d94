# Model against transistors: the least differentiated input

model_agreement compares the least differentiated input over the pattern (the prbs pattern's first 16 bits at slot offset 0, after 8 bits of carrier), against each channel's idle input as the prbs bench takes it, on the model with its noise off and on env_det, phase_gen and the extracted core. The model bench runs both at the corner it is given, so nothing passes between benches.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | follower's output resistance from its impedance at 13.56 MHz (52.9 kohm at tt) | 13.9% | not run (a slot length error in the model stopped the run) | 22.0% |
| 2 | from its impedance at 1 MHz (38.5 kohm at tt), below the rise of 38 to 58 kohm that its gate network adds from 3 to 60 MHz | 7.2% | 87.8% | 0.3% |
| 3 | the core's load on venv measured at 1 MHz instead of 10 MHz | 3.75% (CI) | 50.3% | 1.90% (CI) |

The figures come from `signoff sim signoff/jiaskdiff.toml model --corner C` runs of 2026-12-23 (attempt 3 at ss_cold by hand, and at every corner in the clean-clone CI run of the same day).

At tt and ff_hot the row is met. At ss_cold the model gives 44.5 mV against 29.6 mV on transistors. The bench reads a division of 0.97 from the ramps, where tt gives 0.86, and a trim step of 0.43 mV, where the offset bench reads 1.18 mV. At ss_cold S_c and S_a leave up to 20 mV unsettled at the end of their slots (signoff/pending, switch_settling_ss_cold), so the transistors' samples carry a part of the previous state that the model's complete charge sharing has no term for, and the ramps and the trip points that the bench fits are not those of a settled switch. The row stays pending at ss_cold until the switches settle, which is part of the margins work on sc_diff.
