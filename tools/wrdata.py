"""Reader of ngspice wrdata files, each vector as a pair of time and value columns.

Comment lines (#) are accepted only at the top of a file, as in the generated test cases.
"""
import math


class CaptureError(Exception):
    pass


def read_traces(path, traces=1):
    """One list of (time, value) samples for each of the file's `traces` vectors."""
    try:
        with open(path) as source:
            lines = source.read().splitlines()
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")
    except UnicodeDecodeError:
        raise CaptureError(f"{path}: not a text file")

    result = [[] for _ in range(traces)]
    header = True
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if header and words[0].startswith("#"):
            continue
        header = False
        if len(words) != 2 * traces:
            raise CaptureError(f"{path}:{number}: expected {2 * traces} columns, read {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CaptureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise CaptureError(f"{path}:{number}: value is not finite in {line.strip()!r}")
        for trace, samples in enumerate(result):
            time, value = values[2 * trace], values[2 * trace + 1]
            if samples and time < samples[-1][0]:
                raise CaptureError(f"{path}:{number}: time runs backwards")
            samples.append((time, value))

    if len(result[0]) < 2:
        raise CaptureError(f"{path}: the capture is empty")
    return result


def read_trace(path):
    return read_traces(path, 1)[0]
