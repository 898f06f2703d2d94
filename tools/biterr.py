#!/usr/bin/env python3
"""Bit-error counter for the demodulated data stream."""
import argparse
import math
import sys


class CaptureError(Exception):
    pass


def read_waveform(path):
    """Pairs (time, volts) of a two-column ngspice wrdata file."""
    samples = []
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise CaptureError(f"{path}:{number}: expected time and value, read {line.strip()!r}")
        try:
            time, volts = float(words[0]), float(words[1])
        except ValueError:
            raise CaptureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not (math.isfinite(time) and math.isfinite(volts)):
            raise CaptureError(f"{path}:{number}: value is not finite")
        if samples and time < samples[-1][0]:
            raise CaptureError(f"{path}:{number}: time runs backwards")
        samples.append((time, volts))
    if len(samples) < 2:
        raise CaptureError(f"{path}: the capture is empty")
    return samples


def read_pattern(path):
    text = "".join(open(path).read().split())
    if not text or set(text) - {"0", "1"}:
        raise CaptureError(f"{path}: a pattern is a string of 0 and 1")
    return [int(bit) for bit in text]


def value_at(samples, time):
    low, high = 0, len(samples) - 1
    if not samples[0][0] <= time <= samples[-1][0]:
        raise CaptureError(f"the capture ends before {time * 1e9:.1f} ns")
    while high - low > 1:
        middle = (low + high) // 2
        if samples[middle][0] <= time:
            low = middle
        else:
            high = middle
    (t0, v0), (t1, v1) = samples[low], samples[high]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def decide(samples, start, period, latency, count, threshold):
    """Bits read at each bit's centre, delayed by the latency."""
    return [int(value_at(samples, start + latency + (index + 0.5) * period) > threshold) for index in range(count)]


def count_errors(samples, pattern, start, period, latency, threshold):
    """Errors at the design's latency. A capture that agrees better one bit early or late fails alignment."""
    errors = {}
    for shift in (-1, 0, 1):
        bits = decide(samples, start + shift * period, period, latency, len(pattern), threshold)
        errors[shift] = sum(bit != want for bit, want in zip(bits, pattern))
    if errors[0] > len(pattern) // 2:
        raise CaptureError(f"no alignment at the design's latency: {errors[0]} of {len(pattern)} bits differ")
    for shift in (-1, 1):
        if errors[shift] < errors[0]:
            raise CaptureError(f"the capture is aligned one bit {'early' if shift < 0 else 'late'} "
                               f"({errors[shift]} errors there, {errors[0]} at the design's latency)")
    return errors[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("capture", help="two-column wrdata file of the data output")
    parser.add_argument("pattern", help="file of the sent bits, 0 and 1")
    parser.add_argument("--start", type=float, required=True, help="time of the first sent bit's start, s")
    parser.add_argument("--period", type=float, required=True, help="bit period, s")
    parser.add_argument("--latency", type=float, required=True, help="design latency from input to data, s")
    parser.add_argument("--threshold", type=float, required=True, help="logic threshold, V")
    args = parser.parse_args(argv)
    try:
        errors = count_errors(read_waveform(args.capture), read_pattern(args.pattern),
                              args.start, args.period, args.latency, args.threshold)
    except CaptureError as error:
        print(f"biterr: {error}", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
