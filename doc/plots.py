#!/usr/bin/env python3
"""Datasheet plots from the last `signoff run signoff/kakrel.toml` (make plots)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
BIT_PERIOD = 8e-9
CLOCK_PERIOD = 20e-9


def load(path, columns):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing, run signoff run signoff/kakrel.toml first")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns:
        sys.exit(f"plots: {path} does not hold {columns} columns")
    return data.T


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name)
    plt.close(figure)


def transimpedance(run):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, magnitude = load(run / "ac" / corner / "transimpedance.dat", 2)
        axes.semilogx(frequency, 20 * np.log10(magnitude), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dB Ohm)")
    axes.set_xlim(1e5, 3e9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Differential transimpedance, Cpd 300 fF, every cell extracted")
    save(figure, "transimpedance.png")


def noise_density(run):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, density, _ = load(run / "noise" / corner / "noise_density.dat", 3)
        axes.loglog(frequency, 1e12 * density, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (pA/rtHz)")
    axes.set_xlim(1e4, 1e8)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Input-referred noise density, .noise, every cell extracted")
    save(figure, "noise_density.png")


def worst_eye_corner(run):
    with open(run / "values.csv", newline="") as table:
        eyes = {line["where"]: float(line["value"]) for line in csv.DictReader(table)
                if line["row"] == "eye"}
    if not eyes:
        sys.exit(f"plots: {run / 'values.csv'} holds no eye row")
    return min(eyes, key=eyes.get)


def eye(run, corner):
    time, vdiff, current = load(run / "chip" / corner / "eye.dat", 3)
    lit = current > 0.5 * current.max()
    first = time[np.flatnonzero(lit)[0]]
    last_bits = time >= first + 27 * BIT_PERIOD
    phase = np.mod(time[last_bits] - first, 2 * BIT_PERIOD)
    order = np.argsort(time[last_bits])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(1e9 * phase[order], 1e3 * vdiff[last_bits][order], ",", alpha=0.5)
    axes.set_xlabel("time in two bit periods (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Eye at {corner}, 0 to 20 uA PRBS7 at 125 Mb/s, every cell extracted")
    axes.grid(True, alpha=0.3)
    save(figure, f"eye_{corner}.png")


def calibration(run, corner="tt"):
    columns = load(run / "chip" / corner / "calibration.dat", 10)
    time, vdiff, search, done = columns[:4]
    bits = columns[4:]
    high = 0.5 * search.max()
    finish = time[np.flatnonzero(done > high)[0]]
    window = (time > finish - 75 * CLOCK_PERIOD) & (time < finish + 20 * CLOCK_PERIOD)
    code = sum((bit > high) * 2 ** (5 - index) for index, bit in enumerate(bits))
    cycles = (time[window] - finish) / CLOCK_PERIOD

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    upper.plot(cycles, 1e3 * vdiff[window], linewidth=0.8)
    upper.set_ylabel("outp - outn (mV)")
    upper.set_ylim(-300, 300)
    upper.grid(True, alpha=0.3)
    upper.set_title(f"Calibration at {corner}, chip testbench, every cell extracted")
    lower.step(cycles, code[window], where="post")
    lower.set_ylabel("trim code")
    lower.set_xlabel("clock cycles from cal_done")
    lower.set_ylim(-2, 65)
    lower.grid(True, alpha=0.3)
    save(figure, "calibration.png")


def los_levels(run, corner="tt"):
    light, rectified, reference_low, reference_high = load(
        run / "los_levels" / corner / "los_levels.dat", 4)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(light, 1e3 * rectified, label="rectified level")
    axes.plot(light, 1e3 * reference_low, "--", label="reference, los low (asserts below)")
    axes.plot(light, 1e3 * reference_high, ":", label="reference, los high (deasserts above)")
    axes.set_xlabel("quasi-static square-wave light, peak to peak (uA)")
    axes.set_ylabel("filtered level (mV)")
    axes.set_xlim(0, 2.5)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Loss-of-signal levels at {corner}, slice 0, default los_th")
    save(figure, "los_levels.png")


def chatter(run, corner="ss_cold"):
    time, swing, los = load(run / "los_chatter" / corner / "chatter.dat", 3)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.8), dpi=100, sharex=True)
    upper.plot(1e6 * time, 1e3 * swing, linewidth=0.8)
    upper.set_ylabel("swing (mV)")
    upper.grid(True, alpha=0.3)
    upper.set_title(f"Chatter run at {corner}, 3.5 mV rms of noise")
    lower.plot(1e6 * time, los, linewidth=0.8)
    lower.set_ylabel("los (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    save(figure, "los_chatter.png")


def sensitivity(run, corner="tt", bits=40):
    time, light, data, _, _ = load(run / "sensitivity" / corner / "sensitivity.dat", 5)
    window = time < time[0] + bits * BIT_PERIOD
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 3.8), dpi=100, sharex=True)
    upper.plot(1e9 * time[window], 2 * light[window] / light.max(), linewidth=0.8)
    upper.set_ylabel("light (uA)")
    upper.grid(True, alpha=0.3)
    upper.set_title(f"0 to 2 uA PRBS7 and the decided data at {corner}")
    lower.plot(1e9 * time[window], data[window], linewidth=0.8)
    lower.set_ylabel("data (V)")
    lower.set_xlabel("time (ns)")
    lower.grid(True, alpha=0.3)
    save(figure, "sensitivity.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "kakrel" / "spec",
                        help="the spec folder of a signoff run")
    run = parser.parse_args().run
    transimpedance(run)
    noise_density(run)
    eye(run, "tt")
    worst = worst_eye_corner(run)
    if worst != "tt":
        eye(run, worst)
    calibration(run)
    los_levels(run)
    chatter(run)
    sensitivity(run)


if __name__ == "__main__":
    main()
