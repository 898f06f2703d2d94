#!/usr/bin/env python3
"""Figures of the prbs bench: bit errors and the least differentiated voltage."""
import argparse
import sys

from biterr import CaptureError, count_errors, read_pattern, value_at


def read_columns(path, traces):
    """wrdata file with `traces` pairs of time and value columns, as one list of samples a trace."""
    result = [[] for _ in range(traces)]
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * traces:
            raise CaptureError(f"{path}:{number}: expected {2 * traces} columns, read {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CaptureError(f"{path}:{number}: not a number in {line.strip()!r}")
        for trace in range(traces):
            result[trace].append((values[2 * trace], values[2 * trace + 1]))
    if any(len(samples) < 2 for samples in result):
        raise CaptureError(f"{path}: the capture is empty")
    return result


def rising_edges(samples, threshold):
    edges = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v0 < threshold <= v1:
            edges.append(t0 + (t1 - t0) * (threshold - v0) / (v1 - v0))
    return edges


def least_differentiated(pattern, start, period, strobes, differences, before=0.3e-9):
    """Smallest, over the pattern's transitions, of the best channel's signed input at its strobe.

    A channel sees a transition at its strobes within one bit period after it; a rise counts
    positive and a fall negative, so a channel that saw the wrong sign contributes nothing.
    """
    least = None
    previous = 1
    for index, bit in enumerate(pattern):
        if bit != previous:
            edge = start + index * period
            sign = 1 if bit else -1
            best = None
            for times, samples in zip(strobes, differences):
                for time in times:
                    if edge < time <= edge + period:
                        value = sign * value_at(samples, time - before)
                        best = value if best is None else max(best, value)
            if best is None:
                raise CaptureError(f"no strobe within a bit after the transition at {edge * 1e9:.1f} ns")
            least = best if least is None else min(least, best)
        previous = bit
    if least is None:
        raise CaptureError("the pattern has no transition")
    return least


def envelope_step(pattern, start, period, venv, run=8):
    """venv high level minus low level, each the mean over the second half of a run of `run` equal bits."""
    levels = {}
    index = 0
    while index < len(pattern):
        length = 1
        while index + length < len(pattern) and pattern[index + length] == pattern[index]:
            length += 1
        if length >= run:
            first = start + (index + length - run // 2) * period
            last = start + (index + length) * period
            points = [value for time, value in venv if first <= time <= last]
            if not points:
                raise CaptureError("the envelope capture does not cover the long runs")
            levels[pattern[index]] = sum(points) / len(points)
        index += length
    if set(levels) != {0, 1}:
        raise CaptureError(f"the pattern needs a run of {run} ones and of {run} zeros")
    return levels[1] - levels[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder with data.txt, venv.txt, strobes.txt and vdiff.txt")
    parser.add_argument("pattern")
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--period", type=float, required=True)
    parser.add_argument("--latency", type=float, required=True)
    parser.add_argument("--threshold", type=float, default=0.8)
    args = parser.parse_args(argv)
    try:
        pattern = read_pattern(args.pattern)
        (data,) = read_columns(f"{args.folder}/data.txt", 1)
        (venv,) = read_columns(f"{args.folder}/venv.txt", 1)
        strobes = [rising_edges(samples, args.threshold) for samples in read_columns(f"{args.folder}/strobes.txt", 3)]
        differences = read_columns(f"{args.folder}/vdiff.txt", 3)
        errors = count_errors(data, pattern, args.start, args.period, args.latency, args.threshold)
        least = least_differentiated(pattern, args.start, args.period, strobes, differences)
        step = envelope_step(pattern, args.start, args.period, venv)
    except CaptureError as error:
        print(f"prbs_figures: {error}", file=sys.stderr)
        return 1
    if step <= 0:
        print(f"prbs_figures: the envelope step is {step * 1e3:.2f} mV, not positive", file=sys.stderr)
        return 1
    print(f"bit_errors = {errors}")
    print(f"vdiff_min_mv = {least * 1e3:.3f}")
    print(f"venv_step_mv = {step * 1e3:.3f}")
    print(f"vdiff_share_pct = {100 * least / step:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
