# The model's clock read whole nanoseconds

## Failure

The first runs of the real-number model calibrated against held inputs that alternated between 0 and 3.5 mV from one strobe to the next, with a steady carrier. The venv node did not move between two switch edges 0.5 ns apart.

## Cause

Verilator 5.046 truncates `$realtime * 1e-9` to whole time units when the product is returned from a function, so the model's time in seconds moved in steps of 1 ns. Every edge less than 1 ns after the last saw no time pass. The same expression gives the fraction in a task, and `$realtime / 1.0e9` gives it in both.

## Fix

The model and its bench take seconds as `$realtime / 1.0e9`. The held input is then steady within 3 uV over the calibration.
