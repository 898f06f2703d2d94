import sys
from pathlib import Path

here = Path(__file__).resolve().parent
sys.path.insert(0, str(here.parents[2] / "benches"))
import model_comparator as mc  # noqa: E402

VDD = 1.8
TRIPS = {"zero": 1.0e-3, "plus8": 31.0e-3, "minus8": -29.0e-3, "half": 2.875e-3}
CHATTER = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
           "Using SPARSE 1.3 as Direct Linear Solver", "No. of Data Rows : 212"]


def search(tag, trip, flip=None):
    lines, taken = [], []

    def decide(vin):
        high = vin > trip
        if len(taken) == flip:
            high = not high
        taken.append(vin)
        lines.extend(CHATTER)
        lines.append(f"trip {tag} {vin:.10g} {1.80001 if high else 2.43696e-05:.6g}")
        return high

    decide(-mc.SPAN)
    decide(mc.SPAN)
    low, high = -mc.SPAN, mc.SPAN
    for _ in range(mc.STEPS):
        vin = (low + high) / 2
        if decide(vin):
            high = vin
        else:
            low = vin
    decide(low - mc.CHECK)
    decide(high + mc.CHECK)
    return lines


def log(trips, flips=None):
    flips = flips or {}
    lines = ["Circuit: latch_comp trip points"]
    for tag, trip in trips.items():
        lines += search(tag, trip, flips.get(tag))
    return lines + ["trip_done", "Note: Simulation executed from .control section"]


def write(name, lines):
    (here / name).write_text("\n".join(lines) + "\n")


known = log(TRIPS)
write("known.log", known)
# the check beyond the upper end of plus8's bracket decides 0
write("not_monotonic.log", log(TRIPS, {"plus8": mc.STEPS + 3}))
write("outside.log", log(dict(TRIPS, minus8=-70e-3)))
write("truncated.log", known[:len(known) // 2])
write("garbled.log", [line.replace("trip half 0.032", "trip half 0.0x32") for line in known])
write("undecided.log", [line.replace("trip zero 0 2.43696e-05", "trip zero 0 0.95") for line in known])
write("nan_level.log", [line.replace("trip zero 0 2.43696e-05", "trip zero 0 nan") for line in known])

# spectra as wrdata writes them: white 10 nV/sqrt(Hz), and flicker with 1 uV/sqrt(Hz) at 1 kHz
decades = [10 ** (3 + step / 4) for step in range(29)]
write("noise_white.txt", [f" {f:.10e}  {10e-9:.10e} " for f in decades])
write("noise_flicker.txt", [f" {f:.10e}  {1e-6 * (1e3 / f) ** 0.5:.10e} " for f in decades])
write("noise_negative.txt", [f" {f:.10e}  {(-1 if index == 9 else 1) * 10e-9:.10e} "
                             for index, f in enumerate(decades)])

# strobe at 1.0 ns; xp falls at 1 V/ns and xn at 2 V/ns from 1.0 ns, so their mean is 0.9 V down at 1.6 ns
times = [step * 0.05e-9 for step in range(61)]


def ramp(time, start, slope, high=VDD):
    return min(high, max(0.0, high - slope * (time - start))) if time > start else high


rows = []
for time in times:
    lat = min(VDD, max(0.0, (time - 0.9e-9) / 0.2e-9 * VDD))
    xp, xn = ramp(time, 1.0e-9, 1e9), ramp(time, 1.0e-9, 2e9)
    rows.append((time, lat, xp, xn))
write("integration.txt", [f" {t:.10e}  {lat:.6e}  {t:.10e}  {xp:.6e}  {t:.10e}  {xn:.6e} " for t, lat, xp, xn in rows])
write("integration_falling.txt", [f" {t:.10e}  {VDD - lat:.6e}  {t:.10e}  {xp:.6e}  {t:.10e}  {xn:.6e} "
                                  for t, lat, xp, xn in rows])
