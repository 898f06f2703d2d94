# Threshold code at 10% index after the plate ballast

## Failure

With the plate ballast (plate_ballast.md) and the threshold code 12 at 10% index, the prbs bench gave 4 bit errors at ff_hot, where it had given none before.

## Cause

The ballast cut the differentiated step, and it changed the trim LSB as the comparator input sees it, which now moves with the corner instead of tracking the envelope gain: 1.18 mV at ss_cold, 1.61 mV at tt and 2.32 mV at ff_hot (offset bench, no mismatch). With code 12 the threshold was 27.9 mV at ff_hot against a least input of 22.6 mV above idle, so transitions that no channel saw above the threshold were lost. At ss_cold the least input is 13.2 to 13.8 mV.

## Runs

prbs bench of signoff/jiaskdiff.toml, 2.0 V, 10% index, extracted core with the ballast, late taps at 118 um, 2026-12-23; codes 8 and 9 through a copy of the bench's files with that code (`signoff sim -D prbs=FOLDER ... --at amp=2.0 --at index=0.1`):

| Code | tt | ss_cold | ff_hot |
|---|---|---|---|
| 12 | 0 errors (late taps at 125 um) | 0 errors, least input 13.3 mV | 4 errors, least input 22.6 mV |
| 9 | 0 errors, least input 22.8 mV | 0 errors, least input 13.2 mV | 0 errors, least input 23.7 mV |
| 8 | not run | 0 errors, least input 13.8 mV | 0 errors, least input 23.8 mV |

## Fix

The bench applies code 8 at 10% index. The threshold is then 9.4 mV at ss_cold, 12.9 mV at tt and 18.6 mV at ff_hot, which leaves 4.4 mV below the least input at ss_cold and 5.2 mV at ff_hot, and 3.4 mV above a 6 mV residual offset at ss_cold. Code 9 leaves only 2.6 and 2.8 mV below the least input. The margins are thin at ss_cold, and the LSB's spread over corners, which design review R3 meant to remove, is back; the bit-error-rate model of the next work must judge them with noise.
