#!/usr/bin/env python3
"""Writes the bit-error counter's cases in this folder. Run it again after changing a case."""
from pathlib import Path

here = Path(__file__).parent
period, start, latency, edge = 147.5e-9, 100e-9, 200e-9, 1e-9
pattern = "1001011001111100011011101010000" + "10" + "1100" + "11110000" + "1111111100000000"


def stream(bits):
    points, level = [(0.0, 1.8)], 1.8
    for index, bit in enumerate(bits):
        time = start + latency + index * period
        new = 1.8 * int(bit)
        if new != level:
            points += [(time, level), (time + edge, new)]
            level = new
    points.append((start + latency + (len(bits) + 2) * period, level))
    return "".join(f"{time:.6e} {volts:.4f}\n" for time, volts in points)


flipped = pattern[:20] + ("0" if pattern[20] == "1" else "1") + pattern[21:]
(here / "pattern.txt").write_text(pattern + "\n")
(here / "one_flipped.dat").write_text(stream(flipped))
(here / "late_one_bit.dat").write_text(stream("1" + pattern))
(here / "early_one_bit.dat").write_text(stream(pattern[1:] + "0"))
(here / "empty.dat").write_text("")
(here / "garbled.dat").write_text(stream(pattern)[:200] + "3.1e-07 1.8 x\n!!\n")
(here / "clean.dat").write_text(stream(pattern))


def prbs_folder(name, bits, best_mv, other_mv=4.0, ripple=0.005):
    """Bench-like captures: three channels strobing one slot apart, venv 800 mV high and 740 mV low.

    best_mv maps a transition's bit index to the best channel's signed input; every other
    transition gets 45 mV on channel 2, and the other channels see other_mv.
    """
    import math
    folder = here / name
    folder.mkdir(exist_ok=True)
    slot = period / 4
    end = start + (len(bits) + 2) * period
    step = 2e-9
    times = [index * step for index in range(int(end / step) + 1)]

    def bit_at(time):
        index = math.floor((time - start) / period)
        return int(bits[index]) if 0 <= index < len(bits) else 1

    venv = [0.74 + 0.06 * bit_at(time) + ripple * math.sin(2 * math.pi * 27.12e6 * time) for time in times]
    strobe_values = {channel: [] for channel in range(3)}
    previous = "1"
    for index, bit in enumerate(bits):
        edge = start + index * period
        for channel in range(3):
            strobe = edge + (channel + 1) * slot
            if bit != previous:
                sign = 1 if bit == "1" else -1
                best = best_mv.get(index, 45.0)
                value = sign * (best if channel == 1 else other_mv)
            else:
                value = 0.0
            strobe_values[channel].append((strobe, value * 1e-3))
        previous = bit

    def held(channel, time):
        value = 0.0
        for strobe, level in strobe_values[channel]:
            if strobe - 10e-9 <= time:
                value = level
        return value

    def lat(channel, time):
        return 1.8 if any(strobe <= time < strobe + 20e-9 for strobe, _ in strobe_values[channel]) else 0.0

    with open(folder / "venv.txt", "w") as out:
        out.writelines(f"{time:.6e} {value:.6f}\n" for time, value in zip(times, venv))
    with open(folder / "strobes.txt", "w") as out:
        out.writelines(" ".join(f"{time:.6e} {lat(channel, time):.3f}" for channel in range(3)) + "\n" for time in times)
    with open(folder / "vdiff.txt", "w") as out:
        out.writelines(" ".join(f"{time:.6e} {held(channel, time):.6f}" for channel in range(3)) + "\n" for time in times)
    (folder / "data.txt").write_text(stream(bits))
    (folder / "pattern.txt").write_text(bits + "\n")


figures_pattern = "0110" + "00000000" + "11111111" + "0"
prbs_folder("prbs_known", figures_pattern, {1: 31.0, 3: 52.0})
prbs_folder("prbs_swapped", figures_pattern, {1: 52.0, 3: 31.0})
