# The model saw a reset only at the next clk edge

## Failure

The logic testbench (benches/logic_bench.sv) counted 20 failures: after a reset that fell 0.6, 5 or 12 ns into a slot, data and cal_done kept their old values for up to a slot, and calibration did not restart cleanly.

## Cause

The model runs a slot's edges inside the block that waits on clk and on the fall of rst_n, so a reset that fell while a slot was running was seen only at the next clk edge. phase_gen's synchroniser flops reset at once. A delayed release of the synchroniser could also land after a second reset.

## Fix

A block of its own resets the synchroniser on the fall of rst_n, and the release checks that no reset came since it was scheduled. The logic testbench then gives 0 failures in 122,207 checks.
