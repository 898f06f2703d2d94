#!/usr/bin/env python3
"""Sweeps of the real-number model on the parameters that one run of the model bench extracted."""
import argparse
import concurrent.futures
import math
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import model_figures as mf  # noqa: E402
from wrdata import CaptureError  # noqa: E402

SNRS = [12, 14, 16, 18, 20, 22, 24, 26]
THRESHOLD_CODES = list(range(4, 16))
INDEXES = {0.0256: 3, 0.05: 4, 0.1: 8}
CLOCK_PHASES = 8
DATA_PHASES = 4
POPULATION = 1000
POPULATION_SEED = 5


def read_settings(path):
    values = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        words = line.split()
        try:
            name, value = words[0], float(words[1])
        except (IndexError, ValueError):
            raise CaptureError(f"{path}:{number}: not a 'name value' line: {line.strip()!r}")
        if len(words) != 2 or name in values:
            raise CaptureError(f"{path}:{number}: not a 'name value' line, or a name given twice")
        values[name] = value
    return values


class Sweeps:
    def __init__(self, run, folder, bits):
        self.run, self.folder, self.bits = Path(run), Path(folder), bits
        self.folder.mkdir(parents=True, exist_ok=True)
        self.settings = read_settings(self.run / "sweep_settings.txt")
        self.parameters = {2.0: read_settings(self.run / "agreement_parameters.txt"),
                           3.3: read_settings(self.run / "ber_3.3_parameters.txt")}
        self.clock = tuple(self.settings[name] for name in ("clk_period", "clk_rise", "clk_fall", "rst_release"))

    def density(self, amplitude, index, snr_db):
        low = amplitude * (1 - index) / (1 + index)
        step_rms = (amplitude - low) / 10 ** (snr_db / 20)
        return (step_rms ** 2 + self.settings[f"own_noise_{amplitude:g}"] ** 2) / model.BANDWIDTH

    def errors(self, name, amplitude=2.0, index=0.1, snr_db=24, thr=None, phase=0.0, data_phase=0.0,
               period=model.BIT, parameters=None):
        """Bit errors of one run and its 95% bound; clk, reset and bits move by phase, the bits by data_phase."""
        low = amplitude * (1 - index) / (1 + index)
        thr = model.THRESHOLDS[(amplitude, index)] if thr is None else thr
        period_clk, rise, fall, release = self.clock
        clock = (period_clk, rise + phase, fall + phase, release + phase)
        start = self.settings["bit_start"] + phase + data_phase
        stop = start + (self.bits + 2) * period
        result = run_model(self.folder, name, parameters or self.parameters[amplitude], thr, stop, clock,
                           self.density(amplitude, index, snr_db), (start, self.bits, amplitude, low), period)
        sent = mf.read_bits(self.folder / f"{name}_bits.txt")
        samples = mf.data_samples(self.folder / f"{name}_data.txt", stop)
        starts = [start + number * period for number in range(self.bits + 1)]
        count = model.count_errors(samples, sent, starts, model.WINDOW, 0.5, before=1)
        return count, mf.upper_bound(count, self.bits), result


def run_model(folder, name, parameters, thr, stop, clock, density, bits, period):
    return model.run_model(folder, name, parameters, thr, stop, clock, density=density, comparator_noise=True,
                           bits=bits, period=period)


def population(sweeps, count, seed):
    """Calibration of channel offsets drawn from the spread of the bench's seed samples."""
    base = sweeps.parameters[2.0]
    offsets = [base[f"comp{channel}_offset"] for channel in (1, 2, 3)]
    mean, deviation = mf.spread(offsets)
    draw = random.Random(seed)
    codes, residuals, raw = [], [], []
    for sample in range(count):
        parameters = dict(base)
        for channel in (1, 2, 3):
            parameters[f"comp{channel}_offset"] = draw.gauss(mean, deviation)
        name = f"population{sample}"
        result = model.run_model(sweeps.folder, name, parameters, 8, 6e-6, sweeps.clock, carrier=[(0.0, 2.0)],
                                 trace=True)
        trims = [int(code) for code in result["trims"].split()]
        times, inputs = mf.read_strobes(sweeps.folder / f"{name}_trace.txt")
        for channel, code in zip((1, 2, 3), trims):
            held = [vin for time, vin in zip(times[channel - 1], inputs[channel - 1])
                    if 1.5e-6 < time < float(result["cal_done_s"])]
            if not held:
                raise CaptureError(f"{name}: channel {channel} has no held strobe before cal_done")
            trip = (parameters[f"comp{channel}_offset"] + parameters[f"comp{channel}_lsb"]
                    * (code - 16 + parameters[f"comp{channel}_half_unit"]))
            codes.append(code)
            residuals.append(trip - sum(held) / len(held))
            raw.append(parameters[f"comp{channel}_offset"] - sum(held) / len(held))
        for suffix in ("_parameters.txt", "_trace.txt", "_data.txt", ".log"):
            (sweeps.folder / f"{name}{suffix}").unlink()
    return deviation, codes, residuals, raw


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the model bench (signoff sim ... model --out DIR, its spec/model/* folder)")
    parser.add_argument("out", help="folder for the sweep's runs and results.csv")
    parser.add_argument("--bits", type=int, default=200_000)
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    sweeps = Sweeps(arguments.run, arguments.out, arguments.bits)
    jobs = {}
    for amplitude in (2.0, 3.3):
        for snr in SNRS:
            jobs[("snr", amplitude, 0.1, snr, model.THRESHOLDS[(amplitude, 0.1)], 0, 0)] = {
                "amplitude": amplitude, "snr_db": snr}
    for code in THRESHOLD_CODES:
        jobs[("thr", 2.0, 0.1, 24, code, 0, 0)] = {"thr": code}
    for index, code in INDEXES.items():
        jobs[("index", 2.0, index, 24, code, 0, 0)] = {"index": index, "thr": code}
    tclk = sweeps.clock[0]
    for clock_phase in range(CLOCK_PHASES):
        for data_phase in range(DATA_PHASES):
            jobs[("phase", 2.0, 0.1, 24, 8, clock_phase, data_phase)] = {
                "phase": clock_phase * tclk / CLOCK_PHASES, "data_phase": data_phase * tclk / 2, "period": 2 * tclk}

    rows = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {key: pool.submit(sweeps.errors, "_".join(str(part) for part in key), **options)
                   for key, options in jobs.items()}
        for key, future in futures.items():
            count, bound, _ = future.result()
            rows.append((*key, sweeps.bits, count, bound))
    deviation, codes, residuals, raw = population(sweeps, POPULATION, POPULATION_SEED)
    with open(Path(arguments.out) / "population.csv", "w") as out:
        out.write("code,raw_mv,residual_mv\n")
        for code, before, after in zip(codes, raw, residuals):
            out.write(f"{code},{before * 1e3:.4f},{after * 1e3:.4f}\n")

    with open(Path(arguments.out) / "results.csv", "w") as out:
        out.write("sweep,amplitude,index,snr_db,thr,clock_phase,data_phase,bits,errors,ber95\n")
        for row in rows:
            out.write(",".join(str(part) for part in row[:-1]) + f",{row[-1]:.4e}\n")
    mean, spread = mf.spread(residuals)
    with open(Path(arguments.out) / "population.txt", "w") as out:
        out.write(f"samples = {POPULATION}\noffset_sigma_mv = {deviation * 1e3:.4f}\n"
                  f"code_min = {min(codes)}\ncode_max = {max(codes)}\n"
                  f"residual_mean_mv = {mean * 1e3:.4f}\nresidual_sigma_mv = {spread * 1e3:.4f}\n"
                  f"residual_worst_mv = {max(abs(value) for value in residuals) * 1e3:.4f}\n")
    print((Path(arguments.out) / "results.csv").read_text() + (Path(arguments.out) / "population.txt").read_text())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CaptureError, model.BenchError, OSError, KeyError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
