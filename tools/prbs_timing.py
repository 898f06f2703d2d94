"""Reader of the prbs bench's timing file, lines of `name = value` written by benches/make_prbs.py."""
import math
from pathlib import Path

from wrdata import CaptureError

NUMBERS = ("period", "slot", "start", "window_early", "window_late", "stop")


def read_timing(path):
    """The timing's numbers as floats, `stretched` as bit numbers, and `pattern` as a path next to the file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")

    entries = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (word.strip() for word in text.partition("="))
        if not equals or not name or not value or " " in name:
            raise CaptureError(f"{path}:{number}: expected name = value, read {line.strip()!r}")
        if name in entries:
            raise CaptureError(f"{path}:{number}: {name} is given twice")
        entries[name] = value

    missing = [name for name in NUMBERS + ("pattern", "stretched") if name not in entries]
    if missing:
        raise CaptureError(f"{path}: no {', '.join(missing)}")
    timing = {"pattern": path.parent / entries.pop("pattern")}
    stretched = entries.pop("stretched")
    try:
        timing["stretched"] = [] if stretched == "none" else [int(word) for word in stretched.split()]
    except ValueError:
        raise CaptureError(f"{path}: stretched = {stretched} is not a list of bit numbers")
    for name, value in entries.items():
        try:
            timing[name] = float(value)
        except ValueError:
            raise CaptureError(f"{path}: {name} = {value} is not a number")
        if not math.isfinite(timing[name]):
            raise CaptureError(f"{path}: {name} is not finite")
    if not 0 < timing["window_early"] < timing["window_late"] < timing["window_early"] + timing["period"]:
        raise CaptureError(f"{path}: the latency window must lie within one bit period after the transition")
    return timing


def bit_starts(timing, count):
    """Start of each of `count` bits and of the bit after them; a stretched bit lasts one slot longer."""
    starts, time = [], timing["start"]
    for index in range(count + 1):
        starts.append(time)
        time += timing["period"] + (timing["slot"] if index in timing["stretched"] else 0.0)
    return starts
