#!/usr/bin/env python3
"""Bit-error counter for the demodulated data stream."""
import argparse
import bisect
import sys

from wrdata import CaptureError, read_trace


def read_pattern(path):
    try:
        lines = open(path).read().splitlines()
        text = "".join("".join(line.split()) for line in lines if not line.lstrip().startswith("#"))
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")
    if not text or set(text) - {"0", "1"}:
        raise CaptureError(f"{path}: a pattern is a string of 0 and 1")
    return [int(bit) for bit in text]


def value_at(samples, time):
    low, high = 0, len(samples) - 1
    if not samples[0][0] <= time <= samples[-1][0]:
        raise CaptureError(f"the capture does not reach {time * 1e9:.1f} ns")
    while high - low > 1:
        middle = (low + high) // 2
        if samples[middle][0] <= time:
            low = middle
        else:
            high = middle
    (t0, v0), (t1, v1) = samples[low], samples[high]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def crossings(samples, threshold):
    """Times at which the trace crosses the threshold, either way."""
    times = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if (v0 >= threshold) != (v1 >= threshold):
            times.append(t0 + (t1 - t0) * (threshold - v0) / (v1 - v0))
    return times


def received(samples, boundaries, window, count, threshold, before=1):
    """Bits rebuilt from the data edges, and the bits whose window held a stray edge.

    boundaries holds each bit's start, and the start of the bit after the last where known.
    Each data edge belongs to the boundary whose latency window holds it. An edge between two
    windows goes to the nearer one and is stray, as is every edge past the one whose parity
    the bit needs (a glitch).
    """
    early, late = window
    opens = [boundary + early for boundary in boundaries]
    level = int(value_at(samples, boundaries[0]) >= threshold)
    stray = set() if level == before else {0}
    toggles = [0] * count
    for time in crossings(samples, threshold):
        if time <= boundaries[0]:
            continue
        index = bisect.bisect_right(opens, time) - 1
        if index < 0:
            index = 0
            stray.add(0)
        elif time > boundaries[index] + late:
            if index + 1 < len(opens) and opens[index + 1] - time < time - boundaries[index] - late:
                index += 1
            stray.add(index)
        if index < count:
            toggles[index] += 1

    bits = []
    for index, toggled in enumerate(toggles):
        level ^= toggled & 1
        if toggled > 1:
            stray.add(index)
        bits.append(level)
    return bits, {index for index in stray if index < count}


def uniform_starts(start, period, count):
    return [start + index * period for index in range(count + 1)]


def count_errors(samples, pattern, starts, window, threshold, before=1):
    """Bit errors, a bit counting once whether it was read wrong or its boundary saw a stray edge.

    starts holds the start of every sent bit and of the bit after them. The capture must cover
    the last bit's latency window. A capture that agrees better read one bit early or late fails
    alignment.
    """
    early, late = window
    count = len(pattern)
    if len(starts) <= count:
        raise CaptureError(f"{len(starts)} bit starts for {count} bits")
    shortest = min(following - boundary for boundary, following in zip(starts, starts[1:]))
    if not 0 <= early < late < early + shortest:
        raise CaptureError(f"the latency window {early * 1e9:.1f} to {late * 1e9:.1f} ns "
                           "must be shorter than a bit period")
    end = starts[count - 1] + late
    if samples[-1][0] < end:
        raise CaptureError(f"the capture ends at {samples[-1][0] * 1e9:.1f} ns, "
                           f"before the last bit's window closes at {end * 1e9:.1f} ns")

    reads = {-1: ([2 * starts[0] - starts[1]] + list(starts), count),
             0: (starts, count),
             1: (starts[1:], count - 1)}
    errors = {}
    for shift, (boundaries, bits_read) in reads.items():
        bits, stray = received(samples, boundaries, window, bits_read, threshold, before)
        wrong = {index for index, (bit, want) in enumerate(zip(bits, pattern)) if bit != want}
        errors[shift] = len(wrong | stray)
    if errors[0] > count // 2:
        raise CaptureError(f"no alignment at the design's latency: {errors[0]} of {count} bits differ")
    for shift in (-1, 1):
        if errors[shift] < errors[0]:
            raise CaptureError(f"the capture is aligned one bit {'early' if shift < 0 else 'late'} "
                               f"({errors[shift]} errors there, {errors[0]} at the design's latency)")
    return errors[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capture", help="two-column wrdata file of the data output")
    parser.add_argument("pattern", help="file of the sent bits, 0 and 1")
    parser.add_argument("--start", type=float, required=True, help="start of the first sent bit, s")
    parser.add_argument("--period", type=float, required=True, help="bit period, s")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("EARLY", "LATE"),
                        help="least and greatest latency from a sent transition to its data edge, s")
    parser.add_argument("--threshold", type=float, required=True, help="logic threshold, V")
    args = parser.parse_args(argv)
    try:
        pattern = read_pattern(args.pattern)
        errors = count_errors(read_trace(args.capture), pattern, uniform_starts(args.start, args.period, len(pattern)),
                              tuple(args.window), args.threshold)
    except CaptureError as error:
        print(f"biterr: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
