# The model's data edges came early for some bit phases

## Failure

The model bench's first error-rate run, 1e6 bits at 24 dB, counted 25,067 errors, although the number of data edges matched the number of sent transitions. The logic testbench found the model's earliest data edge 30 to 40 ns after the bit start, inside the bit-error counter's early limit of 40 ns, for bit starts 11 to 27 ns and 48 to 55 ns after a clk rise. The bits of the error-rate run drift through every clock phase, because a bit of 147.5 ns is 7 ps longer than two clock periods.

## Cause

The model applied a new carrier peak to its two poles at once, at the middle of the carrier's 10 ns edge. The rectified inputs carry the new peak in full only at the next crest, up to half a carrier period later, and the transistor runs show a latency of at least 58 ns.

## Fix

A change of the carrier peak takes effect at the next crest of the rectified carrier, (n + 1/2) / (2 fc) with the decks' carrier phase. The errors of that run fell to 11,242. The model's latency is still about 20 ns short at some bit phases (doc/notes/ber_model_attempts.md), so the fix is partial.
