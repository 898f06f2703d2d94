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
