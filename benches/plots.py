#!/usr/bin/env python3
"""Draw the datasheet's curves from a sign-off run's folders and the recorded sweeps."""

import argparse
import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lusir import model, record  # noqa: E402
from lusir.blockruns import read_phasors  # noqa: E402
from lusir.measure import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
F_NOISE = 100e3
R_SOURCE = 50.0
SIZE = (6.0, 3.6)


def figure():
    fig, axis = plt.subplots(figsize=SIZE, dpi=100)
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


# Gain against frequency

def plot_gain(folder, ranges, output):
    fig, axis = figure()
    for gain, colour in ((46, "tab:blue"), (60, "tab:red")):
        amp = ranges[gain][0]
        freq, (measured,) = read_phasors(folder / f"gain{gain}.txt", "gain")
        axis.semilogx(freq, 20 * np.log10(np.abs(measured)), color=colour,
                      label=f"{gain} dB range, transistors")
        fitted = model.closed_loop_gain(freq, amp.string, amp.loop)
        axis.semilogx(freq, 20 * np.log10(np.abs(fitted)), "--", color=colour, alpha=0.7,
                      label=f"{gain} dB range, model")
    axis.set_xlim(10, 1e9)
    axis.set_ylim(-20, 70)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain, IN to OUT (dB)")
    axis.legend(fontsize=7)
    save(fig, output)


# Noise density and NF against frequency

def plot_noise(folder, ranges, temperature, output):
    amp = ranges[60][0]
    freq, data = read_wrdata(folder / "noise60.txt", scale="frequency",
                             columns=["inoise_spectrum", "onoise_spectrum", "source_out"])
    gain = data["onoise_spectrum"] / data["inoise_spectrum"]
    source = data["source_out"] / gain
    amplifier = np.sqrt(np.maximum(data["inoise_spectrum"] ** 2 - source**2, 0))
    source_290 = 4 * model.BOLTZMANN * model.T0 * R_SOURCE
    nf = 10 * np.log10((amplifier**2 + source_290) / source_290)

    fitted_nf = model.noise_figure_db(freq, R_SOURCE, amp)
    fitted_en = np.sqrt((model.noise_factor(freq, R_SOURCE, amp) - 1) * source_290)

    fig, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]), dpi=100)
    for axis in (left, right):
        axis.grid(True, which="both", alpha=0.3)
    left.loglog(freq, amplifier * 1e9, label="transistors (.noise)")
    left.loglog(freq, fitted_en * 1e9, "--", label="model")
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("amplifier's input noise (nV/rtHz)")
    left.legend(fontsize=7)
    right.semilogx(freq, nf, label="transistors (.noise)")
    right.semilogx(freq, fitted_nf, "--", label="model")
    right.axhline(7, color="grey", linestyle=":", label="limit at 100 kHz")
    right.set_ylim(0, 30)
    right.set_xlabel("frequency (Hz)")
    right.set_ylabel("NF from 50 ohm at 290 K (dB)")
    right.legend(fontsize=7)
    save(fig, output)


# log(F - 1) against log R_s

def read_sweep(path):
    rows = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise ValueError(f"{path}: no rows")
    return (np.array([float(row["rs_ohm"]) for row in table]),
            np.array([float(row["f_minus_1"]) for row in table]))


def plot_source_resistance(ranges, sweep, output):
    amp = ranges[60][0]
    r_s = np.logspace(0, 4, 200)
    terms = model.noise_terms(F_NOISE, r_s, amp)
    total = model.noise_factor(F_NOISE, r_s, amp) - 1
    falling = terms["gate_and_string"] + terms["voltage"]
    rising = terms["input_capacitance"] + terms["gate_line"]
    optimum = model.optimum_source_resistance(F_NOISE, amp)

    fig, axis = figure()
    axis.loglog(r_s, total, label="model, F - 1")
    axis.loglog(r_s, falling, ":", label="(r_g + R_G)/R_s + e_n^2/(4kT R_s)")
    axis.loglog(r_s, rising, ":", label="e_n^2 (2 pi f C_in)^2 R_s/4kT + i_n^2 R_s/4kT")
    axis.loglog(*sweep, "o", label="ngspice sweep, whole amplifier")
    axis.axvline(optimum, color="grey", linestyle="--", alpha=0.6)
    axis.axvline(R_SOURCE, color="grey", linestyle=":", alpha=0.6)
    axis.set_ylim(1e-3, 300)
    axis.set_xlabel("source resistance R_s (ohm)")
    axis.set_ylabel("F - 1 at 100 kHz")
    axis.legend(fontsize=7)
    save(fig, output)


# THD against output level

def read_values(path):
    values = {}
    with open(path) as handle:
        for row in csv.reader(handle):
            if len(row) >= 3:
                try:
                    values[(row[0], row[1])] = float(row[2])
                except ValueError:
                    continue
    return values


def plot_distortion(models, values, output):
    fig, axis = figure()
    levels = np.linspace(0.1, 1.2, 60)
    colours = ("black", "tab:blue", "tab:purple", "tab:green", "tab:red")
    for (corner, ranges), colour in zip(models.items(), colours):
        for gain, style, marker in ((46, "-", "o"), (60, "--", "s")):
            amp, stage, curve = ranges[gain]
            reach = levels[levels / 2 <= stage.swing]
            thd = [model.thd_db(level / 2, 1e5, stage, amp.loop, curve) for level in reach]
            axis.plot(reach, thd, linestyle=style, color=colour, alpha=0.8,
                      label=f"{corner}, {gain} dB")
            point = values.get((f"thd{gain}", corner))
            if point is not None:
                axis.plot(0.8, point, marker, color=colour, markersize=4, fillstyle="none")
    axis.axhline(-60, color="grey", linestyle=":")
    axis.set_xlabel("output level (V peak-to-peak) at 100 kHz")
    axis.set_ylabel("THD (dB)")
    axis.set_title("lines: model (solid 46 dB, dashed 60 dB); "
                   "markers: transistors at 0.8 V", fontsize=8)
    axis.legend(fontsize=6, ncol=2)
    save(fig, output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/lusir/spec",
                        help="spec folder of a signoff run or sim")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    runs = ROOT / args.runs
    out = ROOT / args.out

    models = {}
    for corner in CORNERS:
        path = runs / "model" / corner / "model.json"
        if not path.exists():
            raise SystemExit(f"plots: {path} is missing; run the model bench at every corner first")
        _, temperature, _, ranges = record.load(path)
        models[corner] = ranges
    tt = runs / "model" / "tt"
    _, temperature, _, ranges = record.load(tt / "model.json")

    plot_gain(tt, ranges, out / "gain.png")
    plot_noise(tt, ranges, temperature, out / "noise.png")
    plot_source_resistance(ranges, read_sweep(ROOT / "doc" / "rs_sweep.csv"),
                           out / "source_resistance.png")
    plot_distortion(models, read_values(runs / "values.csv"), out / "thd.png")

    gds = ROOT / "build" / "layout" / "lusir_core.gds"
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(ROOT / "layout" / "plot.py"), str(gds),
                    str(out / "lusir_core_layout.png")], check=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
