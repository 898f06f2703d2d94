# Residual offset: three attempts

The specification's limit is 6 mV for mean and 3 sigma of the residual offset after trim. The offset bench runs the logic's search on one channel behind env_det and then finds the differentiated step that flips the decision. Three designs were run at tt.

| Attempt | Design | Residual at tt | Run |
|---|---|---|---|
| 1 | draft comparator (input pair 8/0.75), dummy Cs to ground, S_c held closed in calibration | +165 mV, search stuck at code 0 | offset bench, no mismatch |
| 2 | dummy Cs with a floating outer plate, strobe with floating plates, hold opens only S_b | -2.5 to +1.2 mV over 4 mismatch samples (3 sigma -6.5 mV), but read against the hold's input; in reception the floating inputs drifted by about 30 mV with the comparator's tail, so the trim did not hold in reception | offset bench, 4 samples |
| 3 | as 2, with the comparator's tail held at vdd in reset and an input pair of 2/0.5 | -8.0 mV, raw -10.3 mV, LSB 2.65 mV | offset bench, no mismatch |
| 4 | every venv switch on its own edge: channel 2 and the fourth differentiator on late clocks about 3.5 ns after channels 1 and 3, S_b closing 11 ns into its slot, the fourth differentiator on its own phases; the input pair grown (4/1, then 3/0.5 with the tail precharged a threshold below vdd, which changed while these runs were made) | worst channel 16.5 mV at tt (channels 7.9, 16.5, 8.7), 23.1 mV at ff_hot, ss_cold failed (channel 3 never flipped); the idle input moved -13.0 mV (tt) and -11.5 mV (ff_hot) from calibration to reception; LSB 2.25 mV at tt | one-transient offset bench on phase_gen and the schematic core, reltol 1e-4, no mismatch, 2026-12-23 |

Attempt 3 was the design before attempt 4. With the drift gone, the whole circuit decodes the PRBS bench without error, but the calibration still sees about 8 mV less than reception does. The likely cause is the different venv loading while every S_b is held open, which changes the ripple at the sampling edges. 

Attempt 4 followed the review's analysis of the first circuit. The phase_gen bench confirms the edges: the least spacing between a switch opening on venv and any other switch edge is 4.2, 6.0 and 3.3 ns at tt, ss_cold and ff_hot, and every differentiator's S_a to S_b interval is within 0.17 ns of three slots. The calibration state still differs from reception by 4 to 6 LSB, so coincident switch edges were not the only cause. The one-transient bench brackets each trip point only to 1 to 16 mV, because the inputs that its probes reach drift by a few mV from round to round, and it costs 20 CPU-minutes a sample at the tolerance that keeps the decisions monotonic, so its figures are a first reading and no mismatch run has been made. The remaining suspects are the dummy's floating outer plate, which follows the carrier pattern, and the comparator's common-mode kick of several hundred mV at the strobe, which makes each decision depend on how the inputs swing back while the latch regenerates (comparator_kick_ss_cold.md). The row stays open with attempt 4's figures.
