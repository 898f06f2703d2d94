# The comparator alone trims three times as hard as in the core

## Failure

The first comparator figures for the model came from latch_comp's schematic alone, its inputs driven from vref through 1 kohm onto two sampling-capacitor units. Its trim step was 3.72 mV at tt, 2.63 mV at ss_cold and 4.75 mV at ff_hot. With code 8 that puts the threshold at 29.8 mV at tt, above the least differentiated input of 22.8 mV that the prbs bench decodes without errors, so those figures cannot be the circuit's.

## Cause

Floating inputs were not the cause: 1 Mohm drive, and a plate ballast behind two units, gave 3.69 and 3.54 mV. In the drawn core the same comparator sits on the extracted wiring of its channel, with the trim lines, vdiff and vdum routed past its integrating nodes. The drawn channel's step is what reception sees, and only a run on the extracted core gives it.

## Fix

The model bench finds channel 1's trip point in the extracted core itself (core_trips.sp). S_c opens, venv steps through S_a and Cs, S_a opens, and the comparator strobes with every plate floating, as in reception. The trip point is read as vdiff1 - vdum1 before the strobe at trims 0, +8 and -8 and with the half unit, and at trim 0 for each of three mismatch seeds. The step is 1.259 mV at tt and 1.768 mV at ff_hot (model bench runs of 2026-12-23), against 1.61 and 2.32 mV from the offset bench's fit. latch_comp alone still gives the noise estimate, which depends on its input pair and integration time only.
