# Residual offset: the attempts

The specification's limit is 6 mV for mean and 3 sigma of the residual offset after trim. The offset bench runs the logic's search on one channel behind env_det and then finds the differentiated step that flips the decision. Three designs were run at tt.

| Attempt | Design | Residual at tt | Run |
|---|---|---|---|
| 1 | draft comparator (input pair 8/0.75), dummy Cs to ground, S_c held closed in calibration | +165 mV, search stuck at code 0 | offset bench, no mismatch |
| 2 | dummy Cs with a floating outer plate, strobe with floating plates, hold opens only S_b | -2.5 to +1.2 mV over 4 mismatch samples (3 sigma -6.5 mV), but read against the hold's input; in reception the floating inputs drifted by about 30 mV with the comparator's tail, so the trim did not hold in reception | offset bench, 4 samples |
| 3 | as 2, with the comparator's tail held at vdd in reset and an input pair of 2/0.5 | -8.0 mV, raw -10.3 mV, LSB 2.65 mV | offset bench, no mismatch |
| 4 | every venv switch on its own edge: channel 2 and the fourth differentiator on late clocks about 3.5 ns after channels 1 and 3, S_b closing 11 ns into its slot, the fourth differentiator on its own phases; the input pair grown (4/1, then 3/0.5 with the tail precharged a threshold below vdd, which changed while these runs were made) | worst channel 16.5 mV at tt (channels 7.9, 16.5, 8.7), 23.1 mV at ff_hot, ss_cold failed (channel 3 never flipped); the idle input moved -13.0 mV (tt) and -11.5 mV (ff_hot) from calibration to reception; LSB 2.25 mV at tt | one-transient offset bench on phase_gen and the schematic core, reltol 1e-4, no mismatch, 2026-12-23 |
| 5 | one 103 fF MIM unit from each outer plate (x and xd) to vss, so that S_b's charge and the strobe kick land on about 130 fF instead of 25 fF (plate_ballast.md); the bench at ngspice's default tolerance | worst channel 2.8 mV at tt (channels 2.8, 2.3, 1.5), 3.1 mV at ss_cold (3.1, -2.4, 1.5), 4.1 mV at ff_hot (4.1, 2.9, 0.3); state difference -3.5, -4.6 and -4.1 mV; LSB 1.6, 1.2 and 2.3 mV; codes 6 to 13 | one-transient offset bench on phase_gen (late taps L = 118) and the extracted core, reltol 1e-3, no mismatch, 2026-12-23 |
| 6 | S_a and S_b nfets (and the dummy's off copies) widened from 0.5 to 1.0 and 1.5 um to balance the TG's channel charge against the pfet's (L = 0.35 um), with the ballast of attempt 5 | rejected: the state difference grew, at tt from -0.9 to +0.1 mV (W = 0.5) to -1.1 to -1.4 mV (1.0 and 1.5), at ff_hot from -1.4 to -2.3 mV to -1.7 to -2.8 mV, and the idle inputs moved by up to 10 mV | the hold study deck of plate_ballast.md on the schematic core, reltol 1e-3, no mismatch, 2026-12-23 |

Attempt 3 was the design before attempt 4. With the drift gone, the whole circuit decodes the PRBS bench without error, but the calibration still sees about 8 mV less than reception does. The likely cause is the different venv loading while every S_b is held open, which changes the ripple at the sampling edges. 

Attempt 4 followed the review's analysis of the first circuit. The phase_gen bench confirms the edges: the least spacing between a switch opening on venv and any other switch edge is 4.2, 6.0 and 3.3 ns at tt, ss_cold and ff_hot, and every differentiator's S_a to S_b interval is within 0.17 ns of three slots. The calibration state still differs from reception by 4 to 6 LSB, so coincident switch edges were not the only cause. The one-transient bench brackets each trip point only to 1 to 16 mV, because the inputs that its probes reach drift by a few mV from round to round, and it costs 20 CPU-minutes a sample at the tolerance that keeps the decisions monotonic, so its figures are a first reading and no mismatch run has been made. The remaining suspects are the dummy's floating outer plate, which follows the carrier pattern, and the comparator's common-mode kick of several hundred mV at the strobe, which makes each decision depend on how the inputs swing back while the latch regenerates (comparator_kick_ss_cold.md). The row stays open with attempt 4's figures.

Attempt 5 took the residual from 16.5 to 2.8 mV at tt and gave the first trip points at every corner. The residual of each channel is now close to minus its state difference, which is 2 to 5 mV (1 to 4 LSB): calibration, with S_b held open, still sees a little less than reception. The ballast cut the floating plate's step by about five, and the study shows that the rest falls as the plate's capacitance grows, but a second unit would also cut the differentiated step, which the first unit already took from 32.1 to 22.8 mV at tt. Attempt 6 showed that the TG's own charge balance is not the lever. Over mismatch the worst channel adds the trim's quantisation (LSB over the square root of 12, 0.3 to 0.7 mV) and the channels' own spread to a mean of 3 to 4 mV, against a limit of 6 mV for mean and 3 sigma.
