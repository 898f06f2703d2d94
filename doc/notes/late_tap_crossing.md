# Late clock tap at the fast, hot, low-supply crossing

## Failure

The crossings run gave venv_edge_spacing 2.88 ns at ff_hot_low (ff, 1.62 V, 125 C, low R and C), against the project's own 3 ns.

## Cause

A late opening (channel 2 and the balancing differentiator) has an edge on each side: the early opening at the slot boundary, one late-tap delay before it, and the closings at the close tap, 6.6 to 7.7 ns after the boundary at ff_hot_low. The closings of the two clock polarities differ by about 1 ns, so at two of the four boundaries only 6.6 ns are left for both gaps. The late tap (Rlate, Rlateb, L = 125 um) gave 3.3 ns there, which left 2.9 ns to the closings. At ff_hot the late delay itself is the smaller gap.

## Trials

phase_gen bench, `signoff sim` of signoff/jiaskdiff.toml (tt, ss_cold, ff_hot) and of crossings/jiaskdiff.toml (the crossings), with the extracted core with its plate ballast as load, 2026-12-23; least spacing in ns:

| Late tap L | tt | ss_cold | ff_hot | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| 125 um (before) | 4.12 | 6.03 | 3.27 | 2.88 | 3.40 | 5.02 |
| 140 um | | | | 2.51 | | |
| 112 um | 3.72 | 5.75 | 2.94 | 3.22 | 3.04 | |
| 118 um | 3.91 | 6.01 | 3.09 | 3.09 | 3.18 | 4.88 |

The figures at 125 um come from the CI run and the crossings run recorded in doc/crossings.md, made before the ballast.

## Fix

Both late taps are 118 um long. Every corner and crossing then keeps at least 3.09 ns, with less than 0.1 ns to spare at ff_hot and ff_hot_low. A wider window needs the close tap later, which takes conduction time from S_a and S_c where their settling is already short at ss_cold (switch_settling_ss_cold in signoff/pending).
