# Model sweeps

`make model-sweeps` runs the model bench at one corner (tt by default) and then benches/model_sweep.py on the parameters that run extracted, with 2e5 bits a point and seed 7. The figures below come from the run of 2026-12-23 at tt on this design (build/model_sweeps/tt), whose bench run is the one in the README's results table. The tables hold the figures of its results.csv and population.txt. The bits of the SNR, threshold and index sweeps are 147.5 ns long, 7 ps longer than two clock periods, so they drift through every bit phase; the phase sweep locks them to the clock.

## SNR, 10% index

| SNR (dB) | 2.0 V, code 8: errors | 95% bound | 3.3 V, code 13: errors | 95% bound |
|---|---|---|---|---|
| 12 | 43531 | 2.19e-01 | 43736 | 2.20e-01 |
| 14 | 33945 | 1.71e-01 | 33757 | 1.70e-01 |
| 16 | 25030 | 1.26e-01 | 24288 | 1.23e-01 |
| 18 | 17764 | 8.99e-02 | 16176 | 8.19e-02 |
| 20 | 11400 | 5.79e-02 | 9201 | 4.68e-02 |
| 22 | 6599 | 3.37e-02 | 4537 | 2.32e-02 |
| 24 | 3364 | 1.73e-02 | 1815 | 9.43e-03 |
| 26 | 1580 | 8.23e-03 | 924 | 4.88e-03 |

## Threshold code, 2.0 V, 10% index, 24 dB

| code | errors | 95% bound |
|---|---|---|
| 4 | 18438 | 9.33e-02 |
| 5 | 13630 | 6.91e-02 |
| 6 | 9188 | 4.67e-02 |
| 7 | 5802 | 2.96e-02 |
| 8 | 3364 | 1.73e-02 |
| 9 | 1889 | 9.81e-03 |
| 10 | 1013 | 5.33e-03 |
| 11 | 582 | 3.12e-03 |
| 12 | 401 | 2.18e-03 |
| 13 | 303 | 1.67e-03 |
| 14 | 236 | 1.31e-03 |
| 15 | 227 | 1.27e-03 |

## Index, 2.0 V, 24 dB

| index | errors | 95% bound |
|---|---|---|
| 2.56%, code 3 | 18786 | 9.50e-02 |
| 5%, code 4 | 11996 | 6.09e-02 |
| 10%, code 8 | 3364 | 1.73e-02 |

## Clock phase against the carrier (design review R5), 2.0 V, 10%, 24 dB, code 8

The clock, the reset and the bits move together by k/8 of a clock period against the carrier; the bits then start 0 to 3 slots later. Errors in 2e5 bits:

| clock phase | slot 0 | slot 1 | slot 2 | slot 3 |
|---|---|---|---|---|
| 0/8 | 2615 | 2319 | 2486 | 3004 |
| 1/8 | 5200 | 4680 | 4419 | 6476 |
| 2/8 | 1143 | 965 | 1105 | 1128 |
| 3/8 | 1217 | 1026 | 1172 | 1366 |
| 4/8 | 2419 | 2154 | 2125 | 2760 |
| 5/8 | 5177 | 4643 | 4413 | 6517 |
| 6/8 | 1560 | 1357 | 1416 | 1592 |
| 7/8 | 1054 | 900 | 981 | 1008 |

Phases 1/8 and 5/8, half a ripple period apart, are the worst, which points at the 27.12 MHz ripple at the samples. No phase meets 1e-4.

## Calibration over a mismatch population

1000 samples of the three channels, with comparator offsets drawn from a normal spread of sigma 3.86 mV (the spread of the bench's three seed samples, a coarse estimate), calibrate to codes 5 to 26. The trip point after trim lies -0.000 mV from the held input on average, sigma 0.361 mV, at most 0.631 mV. This is the search's own resolution: the model has no part of reception's state difference that calibration does not see, so it says nothing about the offset rows.
