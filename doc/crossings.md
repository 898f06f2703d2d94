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
| envelope | env_det loaded by phase_gen and the core, and the switches of a second phase_gen and core on a forced venv | 2.0 and 3.3 V carrier, 10% index | follower_low, follower_high |
| phase_gen | phase_gen with the core as load | | venv_edge_spacing, differentiation_interval, strobe_after_sb_min, strobe_after_sb_max, slot_clock_early, slot_clock_late |
| offset | comparators behind env_det, with the trim search | | offset_raw, offset_residual |
| prbs | whole demodulator | tt only, 3.3 V carrier, 10% index | bit_errors, cal_cycles, toggles_channel1 to 3 |

The envelope bench also prints the settling of S_a, S_b and S_c at the end of their slots with venv forced to 0.3 and 1.4 V (sa_settle_mv, sb_settle_mv, sc_settle_mv). No row holds these figures. They are compared with the switch budget of 1 mV in the Budgets section of the jiaskdiff architecture.

`make crossings` runs every bench in turn, one run at a time. `make crossings-blocks` runs the envelope, phase_gen and offset benches at each crossing, and `make crossings-prbs` runs the prbs bench. CROSSINGS_CORNERS and CROSSINGS_BENCHES select a part, and CROSSINGS_JOBS (default 1) sets the cores of each run. Each run leaves its folder in build/crossings/BENCH.CORNER and its printout in build/crossings/BENCH.CORNER.log.

## Results

The envelope and phase_gen parts were run on 2026-12-23 on the schematics of that date, with the comparator's 3/0.5 input pair and precharged tail, by

```
make crossings-blocks CROSSINGS_BENCHES="envelope phase_gen"
```

which ran `signoff sim -j 1 crossings/jiaskdiff.toml BENCH --corner CORNER --out build/crossings/BENCH.CORNER` for each bench and crossing. It exited with status 1, because signoff sim fails a run in which a row is missed (phase_gen at ff_hot_low). The offset part has not been run yet. The prbs part was run the same day by `make crossings-prbs` (10.6 CPU-minutes) and is given at the end of the table.

Voltages are in V, ripple and settling in mV, power in uW (vdd_hv, ibias included) and times in ns or ps as named. Ripple is the peak-to-peak venv over the last bit of steady carrier and includes the steps that the switches and the comparators' kick-back leave on venv.

| Bench | Crossing | Carrier | Figures | Rows and budget |
|---|---|---|---|---|
| envelope | ss_cold | 2.0 V | vout_min 0.63045, vout_max 0.77153, ripple_mv 111.3, env_power_uw 32.521, sa_settle_mv 2.861, sb_settle_mv 0.017, sc_settle_mv 12.624 | follower_low met, follower_high met, sa_settle_mv and sc_settle_mv over the 1 mV budget |
| envelope | ss_cold | 3.3 V | vout_min 0.80826, vout_max 0.99501, ripple_mv 128.19, env_power_uw 32.256, sa_settle_mv 2.843, sb_settle_mv 0.019, sc_settle_mv 12.548 | follower_low met, follower_high met, sa_settle_mv and sc_settle_mv over the 1 mV budget |
| envelope | ff_hot_low | 2.0 V | vout_min 0.75082, vout_max 0.89374, ripple_mv 114.08, env_power_uw 35.815, sa_settle_mv 0.165, sb_settle_mv 0.112, sc_settle_mv 0.2434 | follower_low met, follower_high met |
| envelope | ff_hot_low | 3.3 V | vout_min 0.93796, vout_max 1.142, ripple_mv 131.16, env_power_uw 35.489, sa_settle_mv 0.233, sb_settle_mv 0.111, sc_settle_mv 0.2517 | follower_low met, follower_high met |
| envelope | ss_rc_low | 2.0 V | vout_min 0.56094, vout_max 0.73272, ripple_mv 103.76, env_power_uw 37.06, sa_settle_mv 0.47, sb_settle_mv 0.078, sc_settle_mv 0.8125 | follower_low met, follower_high met |
| envelope | ss_rc_low | 3.3 V | vout_min 0.76918, vout_max 1.0084, ripple_mv 136.3, env_power_uw 36.699, sa_settle_mv 0.466, sb_settle_mv 0.049, sc_settle_mv 0.8062 | follower_low met, follower_high met |
| envelope | ff_rc_high | 2.0 V | vout_min 0.78045, vout_max 0.87361, ripple_mv 69.273, env_power_uw 39.583, sa_settle_mv 0.666, sb_settle_mv 0.0894, sc_settle_mv 0.2795 | follower_low met, follower_high met |
| envelope | ff_rc_high | 3.3 V | vout_min 0.93231, vout_max 1.085, ripple_mv 99.043, env_power_uw 39.305, sa_settle_mv 0.58, sb_settle_mv 0.0874, sc_settle_mv 0.26 | follower_low met, follower_high met |
| phase_gen | ss_cold |  | venv_spacing_ns 5.9965, interval_error_ps 150.14, strobe_min_ns 3.0512, strobe_max_ns 3.771, slot_clk_min_ns 22.234, slot_clk_max_ns 23.166 | venv_edge_spacing met, differentiation_interval met, strobe_after_sb_min met, strobe_after_sb_max met, slot_clock_early met, slot_clock_late met |
| phase_gen | ff_hot_low |  | venv_spacing_ns 2.8831, interval_error_ps 84.444, strobe_min_ns 1.6646, strobe_max_ns 1.724, slot_clk_min_ns 12.071, slot_clk_max_ns 12.614 | venv_edge_spacing missed, differentiation_interval met, strobe_after_sb_min met, strobe_after_sb_max met, slot_clock_early met, slot_clock_late met |
| phase_gen | ss_rc_low |  | venv_spacing_ns 3.3958, interval_error_ps 124.54, strobe_min_ns 1.6882, strobe_max_ns 1.8373, slot_clk_min_ns 12.16, slot_clk_max_ns 12.189 | venv_edge_spacing met, differentiation_interval met, strobe_after_sb_min met, strobe_after_sb_max met, slot_clock_early met, slot_clock_late met |
| phase_gen | ff_rc_high |  | venv_spacing_ns 5.021, interval_error_ps 128.77, strobe_min_ns 2.4399, strobe_max_ns 2.6861, slot_clk_min_ns 17.633, slot_clk_max_ns 18.109 | venv_edge_spacing met, differentiation_interval met, strobe_after_sb_min met, strobe_after_sb_max met, slot_clock_early met, slot_clock_late met |
| prbs | tt | 3.3 V | bit_errors 0, cal_cycles 37.895, toggles_channel1 8, toggles_channel2 6, toggles_channel3 9, vdiff_min_mv 90.417, venv_step_mv 100.78 | bit_errors met, cal_cycles met, toggles_channel1 to 3 met |

The envelope bench took 70 to 110 s of CPU a point on one core, the phase_gen bench about 75 s.

## Misses

| Bench | Crossing | Figure | Value | Limit | State |
|---|---|---|---|---|---|
| phase_gen | ff_hot_low | venv_spacing_ns (row venv_edge_spacing) | 2.88 ns | at least 3 ns | listed, not mended |
| envelope | ss_cold | sc_settle_mv | 12.6 mV | 1 mV budget | listed, not mended |
| envelope | ss_cold | sa_settle_mv | 2.9 mV | 1 mV budget | listed, not mended |

At ff_hot_low the phase generator's edges on venv come closer together than the row venv_edge_spacing allows. The row is the project's own, not a locked one, and the phase generator is not yet mended for it.

At ss_cold the comparator's strobe of channels 1 and 3 ends about 6 ns before S_c opens (channel 2, on the late edge set, 14 ns). The reset of the latch kicks both inputs, and vdiff is still 5 to 13 mV from vref when S_c opens, because it returns to vref through Cs, S_a and venv, while vdum, whose outer plate floats, settles within 0.1 mV. S_a shows the same kick on its plate. Every other crossing keeps all three switches within 1 mV. ss_cold is also a sign-off corner, so the case stands there as well.
