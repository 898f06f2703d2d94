# PRBS pattern at every slot offset

`make prbs-phases` writes the whole prbs pattern (PRBS5 and runs of 1, 2, 4 and 8 bits) at each of the four slot offsets (benches/make_prbs.py --offset N, into build/prbs_phases/offsetN) and runs the prbs bench of signoff/jiaskdiff.toml on each at tt, 2.0 and 3.3 V amplitude, 10% index. CI runs the pattern in four segments, one at each offset, instead.

## Run

2026-12-23, on the extracted core with the plate ballast and phase_gen's late taps at 118 um, threshold code 12, by the target's own commands, the four offsets at once:

```
python3 benches/make_prbs.py --offset N --out build/prbs_phases/offsetN
signoff sim -j 2 -D prbs=build/prbs_phases/offsetN signoff/jiaskdiff.toml prbs --corner tt \
  --at amp=2.0,3.3 --at index=0.1 --out build/prbs_phases/offsetN/signoff
```

A first attempt with eighteen other jobs on the machine timed out after the bench's 60 minutes in every run; the runs below had three other jobs beside them.

## Results

| Offset | Amplitude | Bit errors | cal_cycles | Least input above idle | Share of the venv step | Toggles by channel 1, 2, 3 |
|---|---|---|---|---|---|---|
| 0 | 2.0 V | 0 | 37.89 | 22.2 mV | 34.7% | 1, 13, 9 |
| 0 | 3.3 V | 0 | 37.89 | 36.0 mV | 35.7% | 0, 21, 2 |
| 1 | 2.0 V | 0 | 37.89 | 33.2 mV | 51.7% | 19, 0, 4 |
| 1 | 3.3 V | 0 | 37.89 | 50.9 mV | 50.5% | 10, 0, 13 |
| 2 | 2.0 V | 0 | 37.89 | 37.6 mV | 58.6% | 23, 0, 0 |
| 2 | 3.3 V | 0 | 37.89 | 58.0 mV | 57.4% | 23, 0, 0 |
| 3 | 2.0 V | 0 | 37.89 | 32.1 mV | 50.1% | 8, 15, 0 |
| 3 | 3.3 V | 0 | 37.89 | 49.5 mV | 49.0% | 15, 8, 0 |

With the whole pattern at one offset every transition falls at the same slot phase, so one or two channels make all the toggles; a channel with no toggles at an offset is no fault. Offset 0 is the worst phase: the best channel keeps only 35% of the venv step.
