"""Figures of the model bench: phase_gen's edges, pole fits, the model's strobes and bit-error bounds."""
import math

from wrdata import CaptureError

SLOTS = 4


def crossing_times(samples, level, rising):
    """Times at which the trace passes the level in one direction, interpolated."""
    times = []
    for (t0, v0), (t1, v1) in zip(samples, samples[1:]):
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            times.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return times


def slot_starts(clk, slot0, level, begin, end):
    """clk edges from begin to end, each with the slot it starts; slot 0 starts at the rise before slot0 rises."""
    edges = sorted(crossing_times(clk, level, True) + crossing_times(clk, level, False))
    marks = [time for time in crossing_times(slot0, level, True) if begin <= time <= end]
    if not marks:
        raise CaptureError(f"slot0 does not rise between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
    rises = set(crossing_times(clk, level, True))
    first = max((time for time in edges if time < marks[0]), default=None)
    if first is None or first not in rises:
        raise CaptureError("slot0 rises before the first clk rise of the window")
    index = edges.index(first)
    return [(time, (number - index) % SLOTS) for number, time in enumerate(edges) if time >= first]


def place(time, starts, slot_length):
    """Slot and delay of an edge after the clk edge that starts its slot."""
    before = [(start, slot) for start, slot in starts if start <= time]
    if not before:
        raise CaptureError(f"the edge at {time * 1e9:.2f} ns comes before the first slot")
    start, slot = before[-1]
    delay = time - start
    if delay >= 0.9 * slot_length:
        raise CaptureError(f"the edge at {time * 1e9:.2f} ns lies {delay * 1e9:.2f} ns into its slot, "
                           "too late to be timed from that slot's clk edge")
    return slot, delay


def first_after(times, begin, what):
    later = [time for time in times if time >= begin]
    if not later:
        raise CaptureError(f"{what} has no edge after {begin * 1e9:.1f} ns")
    return later[0]


def two_poles(response, frequency):
    """Time constants of H0 / ((1 + s tau1)(1 + s tau2)) from H0 and one complex value H(j omega).

    H0 / H = 1 - omega^2 tau1 tau2 + j omega (tau1 + tau2), so the sum and the product of the
    time constants follow from the real and imaginary parts.
    """
    h0, value = response
    omega = 2 * math.pi * frequency
    ratio = complex(h0) / value
    total = ratio.imag / omega
    product = (1 - ratio.real) / omega ** 2
    if total <= 0 or product <= 0:
        raise CaptureError(f"the response at {frequency / 1e6:.2f} MHz is not that of two real poles "
                           f"(sum {total:.3e} s, product {product:.3e} s^2)")
    discriminant = total ** 2 - 4 * product
    if discriminant < 0:
        if discriminant < -0.05 * total ** 2:
            raise CaptureError(f"the poles at {frequency / 1e6:.2f} MHz are complex")
        discriminant = 0.0
    root = math.sqrt(discriminant)
    return (total + root) / 2, (total - root) / 2


def binomial_tail(errors, bits, rate):
    """P(X <= errors) for X binomial(bits, rate)."""
    if rate <= 0:
        return 1.0
    if rate >= 1:
        return 0.0 if errors < bits else 1.0
    total = 0.0
    log_rate, log_rest = math.log(rate), math.log1p(-rate)
    for count in range(errors + 1):
        term = (math.lgamma(bits + 1) - math.lgamma(count + 1) - math.lgamma(bits - count + 1)
                + count * log_rate + (bits - count) * log_rest)
        total += math.exp(term)
    return min(total, 1.0)


def upper_bound(errors, bits, confidence=0.95):
    """One-sided Clopper-Pearson upper bound of the error rate."""
    if bits <= 0 or not 0 <= errors <= bits:
        raise ValueError(f"{errors} errors in {bits} bits")
    if errors == bits:
        return 1.0
    low, high = errors / bits, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if binomial_tail(errors, bits, middle) > 1 - confidence:
            low = middle
        else:
            high = middle
    return high


def read_strobes(path, channels=3):
    """Per channel, the model's strobe times and inputs, from its trace lines 'strobe ch t vin dec hold'."""
    times = [[] for _ in range(channels)]
    inputs = [[] for _ in range(channels)]
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 6 or words[0] != "strobe":
            raise CaptureError(f"{path}:{number}: not a strobe line: {line.strip()!r}")
        try:
            channel, time, vin = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise CaptureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not 1 <= channel <= channels or not math.isfinite(vin):
            raise CaptureError(f"{path}:{number}: channel {words[1]} or input {words[3]} out of range")
        if times[channel - 1] and time <= times[channel - 1][-1]:
            raise CaptureError(f"{path}:{number}: strobe times of channel {channel} do not increase")
        times[channel - 1].append(time)
        inputs[channel - 1].append(vin)
    if any(len(channel) < 2 for channel in times):
        raise CaptureError(f"{path}: a channel has fewer than two strobes")
    return times, inputs


def held_samples(times, inputs, width=1e-9):
    """Each strobe's input as a sample that holds for the nanosecond before the strobe."""
    samples = []
    for time, vin in zip(times, inputs):
        samples += [(time - width, vin), (time, vin)]
    return samples


def data_samples(path, stop):
    """The model's data output, from its 'time level' change lines, as a trace of steep edges."""
    samples = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            time, level = float(words[0]), int(words[1])
        except (ValueError, IndexError):
            raise CaptureError(f"{path}:{number}: not a 'time level' line: {line.strip()!r}")
        if len(words) != 2 or level not in (0, 1):
            raise CaptureError(f"{path}:{number}: not a 'time level' line: {line.strip()!r}")
        if samples and time < samples[-1][0]:
            raise CaptureError(f"{path}:{number}: time runs backwards")
        if samples:
            samples.append((time - 1e-12, samples[-1][1]))
        elif time > 0:
            raise CaptureError(f"{path}: the first line must give the level at time 0")
        samples.append((time, float(level)))
    if not samples:
        raise CaptureError(f"{path}: no data")
    samples.append((stop, samples[-1][1]))
    return samples


def read_bits(path):
    try:
        text = "".join(open(path).read().split())
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")
    if not text or set(text) - {"0", "1"}:
        raise CaptureError(f"{path}: the sent bits are not a string of 0 and 1")
    return [int(bit) for bit in text]


def spread(values):
    if len(values) < 2:
        raise ValueError("a spread needs two values")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
