#!/usr/bin/env python3
"""Datasheet curves: the pattern on transistors and model, offsets before and after trim, bit errors against SNR."""
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_figures as mf  # noqa: E402
from wrdata import CaptureError, read_traces  # noqa: E402

SIZE = (6.4, 3.6)

# the model's agreement run starts its pattern this many clk cycles after the transistors' run
MODEL_LEAD_CYCLES = 48
DPI = 100


def pattern(run, out, vdd):
    venv = read_traces(run / "path_venv.txt", 1)[0]
    differences = read_traces(run / "path_vdiff.txt", 3)
    strobes = [mf.crossing_times(trace, vdd / 2, True) for trace in read_traces(run / "path_strobes.txt", 3)]
    times, inputs = mf.read_strobes(run / "agreement_trace.txt")
    settings = dict(line.split() for line in (run / "sweep_settings.txt").read_text().splitlines())
    shift = MODEL_LEAD_CYCLES * float(settings["clk_period"])
    begin = strobes[0][2]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, dpi=DPI)
    top.plot([t * 1e6 for t, _ in venv if t >= begin], [v for t, v in venv if t >= begin], lw=0.8, color="k")
    top.set_ylabel("venv (V)")
    for channel, (trace, color) in enumerate(zip(differences, ("C0", "C1", "C2")), 1):
        bottom.plot([t * 1e6 for t, _ in trace if t >= begin], [v * 1e3 for t, v in trace if t >= begin],
                    lw=0.6, color=color, label=f"channel {channel}")
        model_points = [(t - shift, v) for t, v in zip(times[channel - 1], inputs[channel - 1]) if t - shift >= begin]
        bottom.plot([t * 1e6 for t, _ in model_points], [v * 1e3 for _, v in model_points], "o", ms=2.5,
                    color=color, mfc="none")
    bottom.set_ylabel("vdiff - vdum (mV)")
    bottom.set_xlabel("time (us); circles: model at its strobes")
    bottom.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)


def offsets(population, out):
    with open(population) as source:
        rows = list(csv.DictReader(source))
    if not rows:
        raise CaptureError(f"{population} holds no samples")
    raw = [float(row["raw_mv"]) for row in rows]
    residual = [float(row["residual_mv"]) for row in rows]
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    bins = [x / 2 for x in range(-40, 41)]
    axis.hist(raw, bins=bins, alpha=0.6, label="before trim")
    axis.hist(residual, bins=bins, alpha=0.8, label="after trim")
    axis.set_xlabel("trip point against the held input (mV)")
    axis.set_ylabel("channels")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def ber(results, out):
    with open(results) as source:
        rows = [row for row in csv.DictReader(source) if row["sweep"] == "snr"]
    if not rows:
        raise CaptureError(f"{results} holds no SNR sweep")
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for amplitude in sorted({row["amplitude"] for row in rows}):
        points = sorted((float(row["snr_db"]), float(row["ber95"]), int(row["errors"]), int(row["bits"]))
                        for row in rows if row["amplitude"] == amplitude)
        axis.semilogy([p[0] for p in points], [p[1] for p in points], "o-", ms=3,
                      label=f"{amplitude} V")
    axis.axhline(1e-4, color="k", lw=0.6, ls="--")
    axis.set_xlabel("envelope step over rms noise in 6.78 MHz (dB)")
    axis.set_ylabel("bit error rate, 95% bound")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the model bench's run folder")
    parser.add_argument("sweeps", type=Path, help="folder of benches/model_sweep.py's results")
    parser.add_argument("doc", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args(argv)
    pattern(arguments.run, arguments.doc / "plot_pattern.png", arguments.vdd)
    offsets(arguments.sweeps / "population.csv", arguments.doc / "plot_offsets.png")
    ber(arguments.sweeps / "results.csv", arguments.doc / "plot_ber_snr.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CaptureError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
