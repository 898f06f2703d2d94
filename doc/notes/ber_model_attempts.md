# Bit error rate on the model at 24 dB

## Figures

ber_model asks for at most 1e-4 (95% bound over 1e6 bits) at 2.0 V, 10% index and 24 dB SNR in 6.78 MHz. The model bench gives, on the extracted core with code 8:

| Corner | Errors in 1e6 bits | 95% bound | Input noise at the comparator | Threshold | Least input, model | margin_sigma |
|---|---|---|---|---|---|---|
| tt | 27,101 | 2.74e-2 | 4.00 mV | 10.07 mV | 38.6 mV | 7.13 |
| ss_cold | 123,037 | 1.24e-1 | 4.38 mV | 3.41 mV | 44.5 mV | 9.37 |
| ff_hot | 17,125 | 1.73e-2 | 3.88 mV | 14.1 mV | 35.7 mV | 5.55 |

(model bench in the clean-clone CI run of 2026-12-23 on the commit "Model: say what the crest timing stands for, ..."; at ss_cold the model does not agree with the transistors, doc/notes/model_agreement_attempts.md.)

## Cause

Misses are rare, because the least input lies 7 sigma above the threshold. Most errors are false toggles: the threshold is only 2.5 sigma of the noise at the comparator input at tt, and a channel that fires on noise inverts data until the next transition in the other direction. Code 8 was chosen for the least input at ss_cold (doc/notes/threshold_code.md), without noise. A floor comes from the model itself. With its noise off, the same 1e6 bits at tt give about 300 errors in every 1e5 bits, all of them data edges 30 to 40 ns after the bit start, inside the bit-error counter's early limit of 40 ns: at some bit phases the model's latency is about 20 ns shorter than the 58 ns that the transistor runs show. After about 6.5e5 bits (96 ms of simulated time) the errors rise to about 5,000 in every 1e5 bits, with or without noise, which is why the 1e6-bit figure at tt (3.15e-2 in that run by hand) is twice the 2e5-bit sweep's (1.73e-2) on the same parameters. Neither cause is found yet, so the model's figures above about 1e-3 are those of the circuit, and those below it are not.

## Attempts

1. Code 8, the product's setting, as above: 2.74e-2 at tt (3.15e-2 in a run by hand before the core's load on venv was measured at 1 MHz).
2. Code 4 to 15 at tt, 2e5 bits each, within the part of the run that the late rise does not reach (`benches/model_sweep.py`, build/model_sweeps/tt): 2.18e-3 at code 12, 1.67e-3 at 13, 1.27e-3 at 15 (227 errors), the best figure. Code 15 is above the least input at ss_cold in the prbs bench, so it cannot be the product's code.
3. Clock phase against the carrier, eight phases over a period by four data phases, code 8: the best phase gives 4.75e-3, the worst 3.32e-2.

The row stays pending. A threshold that clears noise by 4.5 sigma on both sides needs a least input near 9 sigma, about 37 mV at tt's noise, at every corner and phase; the margins work on env_det, sc_diff and the trim, which follows this work, is where the step and the LSB's tracking come back.
