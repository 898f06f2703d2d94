# Floating outer plates: the state difference and the tolerance

## Failure

After attempt 4 (every venv switch on its own edge), the idle input still moved by 8 to 13 mV from calibration to reception, and the offset bench's figures moved by up to 7 mV between reltol 1e-3 and 1e-4.

## Cause

At the strobe both outer plates, x and xd, float. Their only capacitance to ground was the switches' junctions and wiring, about 25 fF, so each charge that reached a floating plate moved it, and the comparator input with it, almost one to one. In reception S_b opens 2 ns before the strobe and leaves its channel charge on x; in calibration S_b stays open and x keeps what S_a left. The difference is the state difference. The same small node made the strobe inputs depend on the solver's tolerance, because a few fC of truncation error on it is a few mV.

## Study

A short deck (not kept in the project) ran env_det, phase_gen and the schematic core with every hold held for 1 us and then released, all trims at zero, and printed each channel's input 0.5 ns before each strobe. State difference is the input in reception minus the input at the last strobe of the hold, in mV:

| Ballast on x and xd | Corner, reltol | Channel 1 | Channel 2 | Channel 3 |
|---|---|---|---|---|
| none | tt, 1e-4 | -7.5 | -13.0 | -7.3 |
| none | tt, 1e-3 | -5.6 | -4.7 | -1.9 |
| 50 fF (one 5 um unit) | tt, 1e-4 | -1.5 | -2.7 | -1.7 |
| 103 fF (one 7 um unit) | tt, 1e-4 | -0.8 | -1.0 | -1.0 |
| 103 fF | tt, 1e-3 | -0.6 | -1.0 | -1.0 |
| 207 fF (two units) | tt, 1e-4 | -0.3 | 0.0 | -0.5 |
| none | ss_cold, 1e-4 | -5.9 | -8.1 | -11.3 |
| 103 fF | ss_cold, 1e-4 | +1.4 | +5.0 | +1.6 |
| none | ff_hot, 1e-4 | -10.2 | -12.0 | -9.9 |
| 103 fF | ff_hot, 1e-4 | -2.3 | -1.8 | -1.8 |

At ss_cold the inputs of channels 1 and 2 were still settling from the start when the 1 us hold ended; a 2.5 us hold at reltol 1e-3 gave -1.3, +5.5 and about +2 mV. The difference falls about as the inverse of the plate's capacitance, as an injected charge would. Without ballast the two tolerances disagree by up to 8 mV; with 103 fF they agree within 0.3 mV on every strobe.

## Fix

sc_diff has one 7 um MIM unit (103 fF) from x to vss and an equal one from xd to vss (C3, C4), drawn as two rows of four units left of the sampling array. The ballast loads venv when S_b closes, so the differentiated step falls: the prbs bench's least input above idle at tt went from 32.1 to 22.8 mV (run below), which is why one unit was chosen and not two. At ff_hot the threshold code 12 then lost 4 bits, and the bench now applies code 8 at 10% index (threshold_code.md). With it the offset bench runs at ngspice's default tolerance.

The prbs figure comes from `signoff sim` of signoff/jiaskdiff.toml's prbs bench at tt on the extracted core with the ballast, 2026-12-23, with the late taps of phase_gen still at L = 125. In the same run the stretch row at 2.56% index (bit_errors_low_index) gave 0 errors, where the CI run before the ballast gave 8; the 8 errors were never analysed.
