# Crossings

The rows of signoff/jiaskdiff.toml hold at tt, ss_cold and ff_hot. The specification also asks that, before the corners count as closed, each block's shortest bench is run once, outside CI, at the crossings that the specification's ranges allow: slow and cold, fast and hot at low supply, and passives against transistors. Where a block stops working or misses a row at a crossing, it is mended and the case is kept as a row, or the case is listed on this page.

## Configuration

crossings/jiaskdiff.toml includes signoff/jiaskdiff.toml and adds the crossings as corners. It is kept outside signoff/ so that CI does not run it, and it is named jiaskdiff-crossings so that its runs never share a folder with the sign-off configuration. Every row of the included configuration without its own corner list also holds at the added corners, so a run at a crossing is judged by the same rows as at the sign-off corners.

| Corner | Devices | vdd | vdd_hv | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.62 V | 3.0 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 3.0 V | 125 C | low |
| ss_rc_low | ss | 1.8 V | 3.3 V | 27 C | low |
| ff_rc_high | ff | 1.8 V | 3.3 V | 27 C | high |

ss_cold is the sign-off corner of that name. The two corners of passives against transistors sit at typical supplies and temperature, so that only the spread between devices and passives moves.

## Benches

| Bench | Block under test | Conditions | Rows |
|---|---|---|---|
| phase_gen | phase_gen with the core as load | | venv_edge_spacing, differentiation_interval, strobe_after_sb_min, strobe_after_sb_max, slot_clock_early, slot_clock_late |
| offset | comparators behind env_det, with the trim search | | offset_raw, offset_residual |
| prbs | whole demodulator | tt only, 3.3 V carrier, 10% index | bit_errors, cal_cycles, toggles_channel1 to 3 |

The envelope bench also prints the settling of S_a, S_b and S_c at the end of their slots with venv forced to 0.3 and 1.4 V (sa_settle_mv, sb_settle_mv, sc_settle_mv). No row holds these figures. They are compared with the switch budget of 1 mV in the Budgets section of the jiaskdiff architecture.

`make crossings` runs every bench in turn, one run at a time. `make crossings-blocks` runs the envelope, phase_gen and offset benches at each crossing, and `make crossings-prbs` runs the prbs bench. CROSSINGS_CORNERS and CROSSINGS_BENCHES select a part, and CROSSINGS_JOBS (default 1) sets the cores of each run. Each run leaves its folder in build/crossings/BENCH.CORNER and its printout in build/crossings/BENCH.CORNER.log.

## Results

The envelope and phase_gen parts were first run on 2026-12-23 on the schematics of that date, with the comparator's 3/0.5 input pair and precharged tail and before the plate ballast (doc/notes/plate_ballast.md), by

```
make crossings-blocks CROSSINGS_BENCHES="envelope phase_gen"
```

which ran `signoff sim -j 1 crossings/jiaskdiff.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER` for each bench and crossing. It exited with status 1, because signoff sim fails a run in which a row is missed (phase_gen at ff_hot_low). The prbs part was run the same day by `make crossings-prbs` (10.6 CPU-minutes) and is given at the end of the table. The prbs row below predates the ballast; on the present design the prbs bench at 3.3 V, tt and 10% index ran as part of `make prbs-phases`, the whole pattern at each of the four slot offsets, with no bit error (doc/prbs_phases.md).

After the ballast and the late taps' move to L = 118 um (doc/notes/late_tap_crossing.md), the phase_gen part was run again at every crossing, by `signoff sim` of a copy of crossings/jiaskdiff.toml whose includes were made absolute, one run a crossing with `--out` folders of their own (ss_cold through a copy of signoff/jiaskdiff.toml, the same corner); its rows replace the earlier phase_gen rows. The envelope part was run again the same day on the present design, with the ballast and the late taps at 118 um, by `make crossings-blocks CROSSINGS_BENCHES=envelope`; its rows replace the earlier envelope rows. The offset part ran the same day, with the ballast and the late taps at 118 um, by `signoff sim -j 1 crossings/jiaskdiff.toml offset --corner CORNER --samples 0 --out build/crossings/offset.CORNER` for ff_hot_low, ss_rc_low and ff_rc_high at once (what `make crossings-blocks CROSSINGS_BENCHES=offset` runs one after another); its ss_cold row is the sign-off corner's run of the same bench and design. The offset bench gives figures without mismatch, and the offset_residual row asks for mean and 3 sigma over 30 samples, so these rows are not judged as met.

Voltages are in V, ripple and settling in mV, power in uW (vdd_hv, ibias included) and times in ns or ps as named. Ripple is the peak-to-peak venv over the last bit of steady carrier and includes the steps that the switches and the comparators' kick-back leave on venv.

| Bench | Crossing | Carrier | Figures | Rows and budget |
|---|---|---|---|---|
| envelope | ss_cold | 2.0 V | vout_min 0.6574, vout_max 0.75106, ripple_mv 40.429, env_power_uw 32.327, sa_settle_mv 3.095, sb_settle_mv 0.223, sc_settle_mv 20.285 | follower_low met, follower_high met, sa_settle_mv and sc_settle_mv over the 1 mV budget |
| envelope | ss_cold | 3.3 V | vout_min 0.82802, vout_max 0.96968, ripple_mv 54.244, env_power_uw 32.037, sa_settle_mv 3.189, sb_settle_mv 0.218, sc_settle_mv 19.893 | follower_low met, follower_high met, sa_settle_mv and sc_settle_mv over the 1 mV budget |
| envelope | ff_hot_low | 2.0 V | vout_min 0.79655, vout_max 0.87364, ripple_mv 32.707, env_power_uw 35.642, sa_settle_mv 0.479, sb_settle_mv 0.348, sc_settle_mv 0.642 | follower_low met, follower_high met |
| envelope | ff_hot_low | 3.3 V | vout_min 0.98742, vout_max 1.1111, ripple_mv 48.732, env_power_uw 35.253, sa_settle_mv 0.48, sb_settle_mv 0.348, sc_settle_mv 0.6431 | follower_low met, follower_high met |
| envelope | ss_rc_low | 2.0 V | vout_min 0.62198, vout_max 0.7189, ripple_mv 32.452, env_power_uw 36.817, sa_settle_mv 1.201, sb_settle_mv 0.28, sc_settle_mv 1.9574 | follower_low met, follower_high met, sa_settle_mv and sc_settle_mv over the 1 mV budget |
| envelope | ss_rc_low | 3.3 V | vout_min 0.84338, vout_max 0.98617, ripple_mv 59.857, env_power_uw 36.381, sa_settle_mv 1.206, sb_settle_mv 0.281, sc_settle_mv 1.9682 | follower_low met, follower_high met, sa_settle_mv and sc_settle_mv over the 1 mV budget |
| envelope | ff_rc_high | 2.0 V | vout_min 0.7982, vout_max 0.86321, ripple_mv 22.871, env_power_uw 39.421, sa_settle_mv 0.608, sb_settle_mv 0.095, sc_settle_mv 0.4401 | follower_low met, follower_high met |
| envelope | ff_rc_high | 3.3 V | vout_min 0.96478, vout_max 1.0677, ripple_mv 38.964, env_power_uw 39.073, sa_settle_mv 0.616, sb_settle_mv 0.093, sc_settle_mv 0.4461 | follower_low met, follower_high met |
| phase_gen | ss_cold |  | venv_spacing_ns 6.011, interval_error_ps 188.37, strobe_min_ns 3.1119, strobe_max_ns 3.8222, slot_clk_min_ns 22.251, slot_clk_max_ns 23.178 | every phase_gen row met |
| phase_gen | ff_hot_low |  | venv_spacing_ns 3.0859, interval_error_ps 103.67, strobe_min_ns 1.6492, strobe_max_ns 1.7143, slot_clk_min_ns 12.051, slot_clk_max_ns 12.613 | every phase_gen row met (venv_edge_spacing 2.8831 before the late taps moved) |
| phase_gen | ss_rc_low |  | venv_spacing_ns 3.1792, interval_error_ps 160.47, strobe_min_ns 1.6774, strobe_max_ns 1.8506, slot_clk_min_ns 12.163, slot_clk_max_ns 12.193 | every phase_gen row met |
| phase_gen | ff_rc_high |  | venv_spacing_ns 4.8781, interval_error_ps 147.77, strobe_min_ns 2.4109, strobe_max_ns 2.7288, slot_clk_min_ns 17.655, slot_clk_max_ns 18.105 | every phase_gen row met |
| offset | ss_cold | 2.0 V | residual 3.0912, -2.386, 1.5118 mV; raw 8.9202, 8.7866, 7.5734 mV; lsb_mv 1.1773; state_diff_mv -4.6107; code_margin 6; bracket_mv 1.628 | worst channel 3.09 mV without mismatch |
| offset | ff_hot_low | 2.0 V | residual 3.1877, 1.1899, 1.7131 mV; raw 8.3009, 11.321, 10.28 mV; lsb_mv 1.8864; state_diff_mv -4.1589; code_margin 10; bracket_mv 0.6784 | worst channel 3.19 mV without mismatch |
| offset | ss_rc_low | 2.0 V | residual 3.9677, 2.9665, 3.1684 mV; raw 9.7963, 16.628, 8.6327 mV; lsb_mv 1.6088; state_diff_mv -3.5449; code_margin 7; bracket_mv 0.3623 | worst channel 3.97 mV without mismatch |
| offset | ff_rc_high | 2.0 V | residual 2.1779, -0.6256, 0.7512 mV; raw 6.9893, 10.399, 8.8833 mV; lsb_mv 1.7495; state_diff_mv -4.7999; code_margin 9; bracket_mv 1.9644 | worst channel 2.18 mV without mismatch |
| prbs | tt | 3.3 V | bit_errors 0, cal_cycles 37.895, toggles_channel1 8, toggles_channel2 6, toggles_channel3 9, vdiff_min_mv 90.417, venv_step_mv 100.78 | bit_errors met, cal_cycles met, toggles_channel1 to 3 met |

The envelope bench took 70 to 110 s of CPU a point on one core, the phase_gen bench about 75 s, and the offset bench 666 to 837 s a corner while the machine ran other benches beside it.

## Misses

| Bench | Crossing | Figure | Value | Limit | State |
|---|---|---|---|---|---|
| phase_gen | ff_hot_low | venv_spacing_ns (row venv_edge_spacing) | 2.88 ns | at least 3 ns | mended: late taps at 118 um, 3.09 ns (doc/notes/late_tap_crossing.md) |
| envelope | ss_cold | sc_settle_mv | 12.6 mV, 20.3 mV with the ballast | 1 mV budget | listed, not mended |
| envelope | ss_cold | sa_settle_mv | 2.9 mV, 3.2 mV with the ballast | 1 mV budget | listed, not mended |
| envelope | ss_rc_low | sc_settle_mv | 2.0 mV with the ballast (0.81 mV before) | 1 mV budget | listed, not mended |
| envelope | ss_rc_low | sa_settle_mv | 1.2 mV with the ballast (0.47 mV before) | 1 mV budget | listed, not mended |

At ff_hot_low the phase generator's edges on venv came closer together than the row venv_edge_spacing allows. The late taps now leave at least 3.09 ns at every corner and crossing.

At ss_cold the comparator's strobe of channels 1 and 3 ends about 6 ns before S_c opens (channel 2, on the late edge set, 14 ns). The reset of the latch kicks both inputs, and vdiff is still 5 to 13 mV from vref when S_c opens, because it returns to vref through Cs, S_a and venv, while vdum, whose outer plate floats, settles within 0.1 mV. S_a shows the same kick on its plate. The figures of that sentence come from the run before the ballast. The ballast adds 103 fF to each outer plate, which S_a must charge from venv, and the settling grew: 20 mV (S_c) and 3.2 mV (S_a) at ss_cold, and 2.0 and 1.2 mV at ss_rc_low, the passives-against-transistors crossing with slow devices. The other two crossings keep all three switches within 1 mV. ss_cold is also a sign-off corner, so the case stands there as well.
