# Comparator kick-back differed between calibration and reception

The first offset bench put the channel's trip point in reception about 236 mV away from zero at tt, far outside the trim range, and the search stopped at code 0. The comparator's kick-back is about 25 fC on each input. In reception the real input reached venv through Cs and the follower, while the dummy input sat on its 206 fF to ground; during calibration S_c was held closed and the outer plate floated. The two inputs saw different impedances, and the two modes differed from each other, so the search trimmed an offset that reception did not have.

Three changes make calibration the same as reception without a signal.

- The dummy Cs no longer returns to ground. Its outer plate floats on a node with off copies of S_a and S_b, so both inputs carry the same capacitances.
- The comparator always strobes with the outer plate floating. S_b opens on the same clock phase as S_a did at the end of the sample slot, and the strobe comes 2 ns later. S_c opens first, on the undelayed clock, and S_a about 1.5 ns later, so the comparator side already floats when S_a injects its charge. The injections of S_a (in calibration) and S_b (in reception), equal switches at nearly the same level, then leave the same step on the floating plate in both modes.
- The calibration hold opens only S_b. S_a and S_c run as in reception, so every strobe in calibration sees the pedestal, the injection and the kick-back of reception, with no differentiated signal.

With these changes and the core's full venv load, the first offset bench (one channel driven from its own pulse sources, since replaced) at tt without mismatch gave a raw trip point of -2.3 mV, a residual of +0.5 mV after trim and an LSB of 1.96 mV. A first run that read the trip point on the first strobe after the operating point gave -35 mV, because the floating plates had not yet reached their steady charge; the bench now reads the second strobe. These figures were superseded by the runs recorded in offset_residual_attempts.md.
