#!/usr/bin/env python3
"""Figures of the prbs bench: bit errors, the least differentiated input, and data toggles by channel."""
import argparse
import sys

from biterr import count_errors, crossings, read_pattern, value_at
from prbs_timing import bit_starts, read_timing
from wrdata import CaptureError, read_trace, read_traces

CHANNELS = 3

# decisions are read 10 ns after their strobe; they settle within 8 ns at ss_cold
DECISION_VALID = 10e-9


def rising_edges(samples, threshold):
    edges = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if v0 < threshold <= v1:
            edges.append(t0 + (t1 - t0) * (threshold - v0) / (v1 - v0))
    return edges


def transitions(pattern, starts, before=1):
    """Times and signs (+1 rise, -1 fall) of the sent carrier changes."""
    result = []
    previous = before
    for index, bit in enumerate(pattern):
        if bit != previous:
            result.append((starts[index], 1 if bit else -1))
        previous = bit
    return result


def idle_levels(pattern, starts, period, strobes, differences, before=0.3e-9):
    """Each channel's mean input at the strobes that follow two quiet bits and precede no transition."""
    changes = [time for time, _ in transitions(pattern, starts)]
    start, end = starts[0], starts[len(pattern)]
    levels = []
    for channel, (times, samples) in enumerate(zip(strobes, differences), 1):
        quiet = [value_at(samples, time - before) for time in times
                 if start + 2 * period <= time <= end
                 and not any(time - 2 * period <= change <= time + period / 4 for change in changes)]
        if len(quiet) < 3:
            raise CaptureError(f"channel {channel} has {len(quiet)} strobes away from transitions, too few for its idle input")
        levels.append(sum(quiet) / len(quiet))
    return levels


def least_differentiated(pattern, starts, period, strobes, differences, idle, before=0.3e-9):
    """Smallest, over the sent transitions, of the best channel's signed input above its idle input.

    Each channel strobes once in the bit after a transition. A rise counts positive and a fall
    negative, so a channel that saw the wrong sign contributes nothing.
    """
    least = None
    for edge, sign in transitions(pattern, starts):
        best = None
        for times, samples, level in zip(strobes, differences, idle):
            for time in times:
                if edge < time <= edge + period:
                    value = sign * (value_at(samples, time - before) - level)
                    best = value if best is None else max(best, value)
        if best is None:
            raise CaptureError(f"no strobe within a bit after the transition at {edge * 1e9:.1f} ns")
        least = best if least is None else min(least, best)
    if least is None:
        raise CaptureError("the pattern has no transition")
    return least


def envelope_step(pattern, starts, venv, run=8):
    """venv high level minus low level, each the mean over the second half of a run of `run` equal bits."""
    levels = {}
    index = 0
    while index < len(pattern):
        length = 1
        while index + length < len(pattern) and pattern[index + length] == pattern[index]:
            length += 1
        if length >= run:
            first = starts[index + length - run // 2]
            last = starts[index + length]
            points = [value for time, value in venv if first <= time <= last]
            if not points:
                raise CaptureError("the envelope capture does not cover the long runs")
            levels[pattern[index]] = sum(points) / len(points)
        index += length
    if set(levels) != {0, 1}:
        raise CaptureError(f"the pattern needs a run of {run} ones and of {run} zeros")
    return levels[1] - levels[0]


def channel_toggles(data, strobes, decisions, start, end, threshold):
    """Data toggles between start and end, each given to the channel that fired first for it.

    A channel fired for a toggle when its decision, read after a strobe that follows the
    previous toggle, already equals the new data level. Toggles that no channel explains
    are counted apart.
    """
    counts = [0] * len(strobes)
    unexplained = 0
    previous = start
    level = value_at(data, start) >= threshold
    for edge in crossings(data, threshold):
        if not start < edge <= end:
            continue
        level = not level
        fired = []
        for channel, (times, samples) in enumerate(zip(strobes, decisions)):
            for time in times:
                if previous < time and time + DECISION_VALID < edge:
                    if (value_at(samples, time + DECISION_VALID) >= threshold) == level:
                        fired.append((time, channel))
        if fired:
            counts[min(fired)[1]] += 1
        else:
            unexplained += 1
        previous = edge
    return counts, unexplained


def check_copies(data, data_status, threshold, settle=1e-6, tolerance=2e-9):
    """Fails unless both logic copies' data toggle at the same times, within the tolerance.

    The first microsecond is left out, because the buffered copy follows the supply ramp.
    """
    toggles = [[time for time in crossings(samples, threshold) if time > settle] for samples in (data, data_status)]
    for first, second in zip(*toggles):
        if abs(first - second) > tolerance:
            raise CaptureError(f"the logic copies disagree: data toggles at {first * 1e9:.1f} ns "
                               f"in one and at {second * 1e9:.1f} ns in the other")
    if len(toggles[0]) != len(toggles[1]):
        raise CaptureError(f"the logic copies disagree: data toggles {len(toggles[0])} times in one "
                           f"and {len(toggles[1])} times in the other")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="folder with data.txt, data_status.txt, venv.txt, strobes.txt, decisions.txt and vdiff.txt")
    parser.add_argument("timing", help="timing file written by benches/make_prbs.py")
    parser.add_argument("--threshold", type=float, default=0.8, help="logic threshold, V")
    args = parser.parse_args(argv)
    try:
        timing = read_timing(args.timing)
        pattern = read_pattern(timing["pattern"])
        period = timing["period"]
        starts = bit_starts(timing, len(pattern))
        window = (timing["window_early"], timing["window_late"])
        data = read_trace(f"{args.folder}/data.txt")
        data_status = read_trace(f"{args.folder}/data_status.txt")
        venv = read_trace(f"{args.folder}/venv.txt")
        strobes = [rising_edges(samples, args.threshold)
                   for samples in read_traces(f"{args.folder}/strobes.txt", CHANNELS)]
        decisions = read_traces(f"{args.folder}/decisions.txt", CHANNELS)
        differences = read_traces(f"{args.folder}/vdiff.txt", CHANNELS)

        check_copies(data, data_status, args.threshold)
        errors = count_errors(data, pattern, starts, window, args.threshold)
        idle = idle_levels(pattern, starts, period, strobes, differences)
        least = least_differentiated(pattern, starts, period, strobes, differences, idle)
        step = envelope_step(pattern, starts, venv)
        end = starts[len(pattern) - 1] + window[1]
        toggles, unexplained = channel_toggles(data, strobes, decisions, starts[0], end, args.threshold)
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
    for channel, count in enumerate(toggles, 1):
        print(f"idle_channel{channel}_mv = {idle[channel - 1] * 1e3:.3f}")
        print(f"toggles_channel{channel} = {count}")
    print(f"toggles_unexplained = {unexplained}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
