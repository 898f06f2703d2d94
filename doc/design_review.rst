Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below was shown with a worked case. A second reading of the plan added cases S1 to S5, which were checked against the design as built. A review of the first whole circuit, probed by simulation, added T1 to T10, and a review of the amended plan T11 and T12. The last column says whether the covering test or run exists in this repository today.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 20 9

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - R1
     - At a divider gain of 0.25 the offset branch of the envelope divider cannot lift the follower gate far enough at ss_cold, 2.0 V amplitude, and a single replica drop does not track.
     - fatal
     - Gain 0.16 to 0.18, with the divider foot returned at about half weight to a stack of two replica diodes mirrored from ibias, in isolated p-wells.
     - follower_low and follower_high at every corner, and the crossings run
     - envelope bench: yes; crossings run: yes (doc/crossings.md)
   * - R2
     - One threshold at half of a 55% least voltage sits 4.1 sigma from noise, and an equal R-C-R-C ladder of 25 ns keeps only 48% of the step for alternating bits.
     - fatal
     - Two separate poles of 20 ns or less, the second at least five times the impedance of the first, and the threshold near 43% of the step.
     - ber_model; the prbs bench prints the least differentiated voltage as a share of the step
     - prbs figure: yes; ber_model: no
   * - R3
     - thr counts trim LSBs while the step scales with gain and the LSB moves with corner, so one code gives too little margin at some corners.
     - serious
     - The ratio of trim LSB to envelope step is held within 15% over corners and crossings.
     - offset bench prints lsb_mv; the model prints LSB over step; crossings run
     - lsb_mv: yes, and it is not met: with the plate ballast the LSB is 1.18, 1.61 and 2.32 mV at ss_cold, tt and ff_hot against a venv step of 63 to 67 mV, a spread of 2 to 1, so code 12 lost bits at ff_hot and the bench now applies code 8 (doc/notes/threshold_code.md); offset crossings: yes (doc/crossings.md); model: no
   * - R4
     - With S_c closed during calibration, vref absorbs kick-back and pedestal that are not there in reception, and S_c opening and the strobe on opposite edges add skew offset.
     - serious
     - Dummy Cs with a dummy S_c on the reference input, whose outer plate floats like the real one. The comparator strobes with the outer plate floating, and the hold opens only S_b, so calibration sees the pedestal, injection and kick-back of reception. S_a opening and S_b opening, which set the differentiated value, are matched within 0.3 ns. The offset bench runs behind env_det with a carrier and the core's full venv load.
     - offset_residual at every corner
     - offset bench at tt: yes; extracted channel: no
   * - R5
     - A hold that ends at cal_done samples at an arbitrary ripple phase and toggles data at the first decision.
     - serious
     - Each hold ends at the end of its channel's own sample slot.
     - prbs bench; cal_cycles; the model's phase sweep
     - prbs: yes; phase sweep: yes (`make model-sweeps`, eight clock phases over a carrier period by four data phases, doc/model_sweeps.md)
   * - R6
     - Taking the model's least voltage from a noisy run puts it near 28% of the step against 55% without noise.
     - serious
     - The model's least voltage is taken with noise off over the same pattern, corner and phases.
     - model_agreement
     - yes (the model bench runs the transistors' pattern and the model's, noise off)
   * - R7
     - 30,000 error-free bits bound the rate only at 1e-4, so the row passes by luck.
     - serious
     - At least 1e6 bits with a fixed seed, the model stepping once per slot, margin printed in sigma.
     - ber_model
     - yes (1e6 bits, seed 7, the model stepping at every phase_gen edge; margin_sigma printed)
   * - R8
     - The power bench with the logic in kit cells takes over an hour.
     - serious
     - power is one command bench with two decks, the analog circuit with the logic in d_cosim and the synthesised logic alone for 2 us.
     - CPU time of every bench in the README; CI wall time printed by the CI script
     - yes
   * - R9
     - At ss_cold and 1.62 V the S_c switch passing 0.9 V has no gate drive to spare, and S_a and S_b meet the same dead zone.
     - serious
     - lvt transmission gates for S_a, S_b and both S_c.
     - envelope bench prints each switch's settling
     - yes
   * - R10
     - A 1.5 mV LSB covers only 3 sigma of an 8 mV raw offset.
     - minor
     - Raw offset sigma below 6.5 mV with a 2 mV LSB.
     - offset_raw beside offset_residual
     - yes
   * - R11
     - A truncating search leaves a residual with a mean of half an LSB.
     - minor
     - A half unit that is switched in after calibration. A fixed half unit present during the search would be trimmed out with the rest of the offset.
     - offset_residual mean
     - yes
   * - R12
     - The plan named the comparator side of Cs both top and bottom plate.
     - minor
     - The comparator sits on the S_c node and the MIM top plate faces it.
     - LVS of the drawn core
     - yes
   * - S1
     - At 3.3 V amplitude and 24 dB SNR a threshold code fixed by index alone leaves the comparator 3.3 sigma from noise, about 3e-3 bit errors, while every bit-error row runs at 2.0 V.
     - serious
     - The model runs its bit-error count at 3.3 V as well as 2.0 V, and thr is chosen for amplitude as well as index.
     - ber_3v3 in the project's pending list until the model exists
     - yes (ber_3v3, a row of signoff/jiaskdiff.toml, code 13 at 3.3 V)
   * - S2
     - The offset row can pass on the schematic while strobe coupling in the drawn channel adds offset that calibration cannot see.
     - serious
     - A configuration of kind analog for the drawn core, with DRC, LVS, extraction and the offset mismatch run on the extracted netlist.
     - signoff/core.toml (drc, lvs, pex, core_offset_residual)
     - yes
   * - S3
     - Nothing checks the logic's delay from slot clock to trim outputs, and d_cosim gives it none.
     - serious
     - The flow constrains decision inputs and trim outputs from the phase generator's times. The prbs bench already gives the logic outputs an estimated slow-corner delay in their bridges.
     - flow_slack_slow and flow_slack_fast; prbs bench
     - yes
   * - S4
     - Logic and phase generator that both count slots from rst_n can leave reset one slot apart.
     - serious
     - phase_gen retimes rst_n once and sends the logic slot0, on which the logic realigns its slot count every cycle of three slots.
     - reset_alignment, with the release swept over every slot in 2.5 ns steps, and the planted fault that drops the realignment
     - yes
   * - S5
     - The first decision after calibration uses a Cs whose outer plate never sampled venv, because S_a stays open through the hold.
     - serious
     - The hold now opens only S_b, so S_a and S_c sample venv in every slot of calibration and Cs always holds a fresh sample. The hold ends in the channel's sample slot, before its next differentiation.
     - prbs bench started with supplies and vref ramped from zero
     - yes
   * - T1
     - Switch edges on venv (23 kohm) coincided with a channel's S_a or S_b opening: channel 1's S_b net also drove the fourth differentiator's S_a and S_c, and channel 1's S_a and channel 2's S_b shared an edge. Calibration, with every S_b held open, saw none of these kicks, which left a systematic residual of -8.1 mV at tt and -17.0 mV at ff_hot.
     - serious
     - The fourth differentiator has its own phases. Channel 2 and the fourth differentiator switch on late clocks, about 3.3 ns after channels 1 and 3, from two matched RC taps on ck and ckn. S_b closes 9 to 11 ns into its slot like S_a, so no closing falls on an opening at the slot edge. Each outer plate (x and xd) has a 103 fF MIM unit to vss, so that the charge that S_b leaves on x lands on about 130 fF instead of 25 fF (doc/notes/plate_ballast.md).
     - phase_gen bench (venv_edge_spacing at every corner and at the crossings); offset bench (state_diff_mv, calibration against reception)
     - phase_gen: yes; offset bench: run by hand, state difference 3.5, 4.6 and 4.1 mV (1 to 4 LSB) at tt, ss_cold and ff_hot
   * - T2
     - With a 12 mV raw sigma, a 2.65 mV LSB and the calibration centre at +5.7 LSB at ff_hot, 2% of channels reached the end of the 5-bit search, and thr = 12 asked for 48.8 mV of step at ff_hot.
     - serious
     - T1 removed first, then the comparator input pair grown from 2/0.5 to 3/0.5 with the tail precharged a threshold below vdd, which took the comparator's own offset sigma from 6.6 to 5.5 mV in a 16-sample run of the comparator alone. A 4/1 pair (3.7 mV) was tried first and left the comparator unresolved until S_c closed at ss_cold.
     - offset_raw, offset_residual, the offset bench's code_margin
     - by hand only, not in CI: without mismatch raw offsets of 6 to 13 mV and codes 6 to 13 (code margin 6 or more) at the three corners in the offset bench at 2.0 V, whose search has one wait group and one group a bit where the product has two and three; at ss_cold the product's calibration can end next to the end of its trim range without mismatch (3.3 V carrier) and at the end of it with mismatch; over 5 mismatch samples at tt one code came within 1 of the end of its range (raw offset 3-sigma figure 29 mV), so T2 is not closed
   * - T3
     - The offset bench's own buffers loaded S_b with four switches and S_a with one, a false state difference of 1.5 to 2.8 mV.
     - serious
     - The offset bench drives the real core from phase_gen behind env_det, in one transient with the product's search.
     - offset bench
     - yes
   * - T4
     - Every carrier change in the prbs bench fell about 1 ns before a slot-0 start, so channel 1 never toggled data and a dead channel 1 would pass.
     - serious
     - The pattern runs at each of the four slot offsets, and the prbs bench prints the toggles that each channel caused.
     - prbs toggle rows at every corner; make prbs-phases outside CI
     - yes
   * - T5
     - The bit-error counter read each bit at one instant, accepting latencies of 3 to 151 ns against 58 to 160 ns in the design, and ignored glitches.
     - serious
     - Data edges are matched to pattern transitions within a latency window, and an unmatched edge or transition counts as an error.
     - counter tests with spread edges, a glitch and a short capture
     - yes
   * - T6
     - The least differentiated input included the -14 mV idle input, so 58.6% was printed where the comparator saw about 80%.
     - serious
     - Each channel's input is taken against its own idle input.
     - prbs figure test with a nonzero idle level; model_agreement
     - test: yes; model: no
   * - T7
     - The two logic copies read the input bridge's unknown band differently, so a slot clock edge through x counted twice in the Icarus copy.
     - latent
     - One switching level in the bridge, and the prbs bench fails when the copies disagree.
     - prbs bench
     - yes
   * - T8
     - prbs_figures and the power bench passed nan (bit_errors = 10 with exit 0).
     - serious
     - One strict reader of ngspice output serves every script.
     - tests with nan, short and garbled files
     - yes
   * - T9
     - A schematic writer overwrote 21 committed files, and netlists did not depend on their subcells, which left a stale phase_gen netlist.
     - serious
     - The schematics are the only source, and every netlist depends on the schematics and symbols that it uses.
     - make after touching a subcell
     - yes
   * - T10
     - The README's test command failed on a fresh machine, because nothing installed pytest.
     - serious
     - make test installs pytest into a virtual environment under build/.
     - CI calls the README's command with an empty HOME
     - yes
   * - T11
     - Meeting T1 by delaying S_b alone stretches the S_a to S_b interval past 1.5 cycles and leaves 8 to 10 mV of ripple in reception that calibration never sees.
     - serious
     - Whole edge sets move, so each differentiator's own S_a and S_b openings stay three slots apart. The late clocks for S_a and S_b come from two matched taps, so both openings pass the rising RC node and the tap's rise-fall difference cancels.
     - phase_gen bench (differentiation_interval at every corner); offset bench's state difference
     - yes
   * - T12
     - An offset bench that runs env_det, phase_gen and the core through a whole calibration costs 4 to 6 CPU-minutes a sample, more than CI can give 90 samples.
     - serious
     - One transient trims and measures all three channels, with the search and the trip points together. With the plate ballast it runs at ngspice's default tolerance, and the drawn core's configuration runs a residual-only copy on the core alone.
     - CPU time of each bench in the README; CI wall time
     - the bench exists; on the whole demodulator it costs 8 to 19 CPU-minutes a sample, so its 90 samples are not in CI; the core's 10 samples are, at 317 to 420 s each
