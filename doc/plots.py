#!/usr/bin/env python3
"""Datasheet plots from the last `signoff run signoff/kakrel.toml` (make plots)."""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "kakrel" / "spec"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
BIT_PERIOD = 8e-9


def load(path, columns):
    if not path.is_file():
        sys.exit(f"plots: {path} is missing, run signoff run signoff/kakrel.toml first")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns:
        sys.exit(f"plots: {path} does not hold {columns} columns")
    return data.T


def transimpedance():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        frequency, magnitude = load(RUN / "ac" / corner / "transimpedance.dat", 2)
        axes.semilogx(frequency, 20 * np.log10(magnitude), label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dB Ohm)")
    axes.set_xlim(1e5, 3e9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    axes.set_title("Differential transimpedance, Cpd 300 fF, core extracted")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "transimpedance.png")


def eye(corner="tt"):
    time, vdiff, current = load(RUN / "chip" / corner / "eye.dat", 3)
    lit = current > 0.5 * current.max()
    first = time[np.flatnonzero(lit)[0]]
    last_bits = time >= first + 27 * BIT_PERIOD
    phase = np.mod(time[last_bits] - first, 2 * BIT_PERIOD)
    order = np.argsort(time[last_bits])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(1e9 * phase[order], 1e3 * vdiff[last_bits][order], ",", alpha=0.5)
    axes.set_xlabel("time in two bit periods (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Eye at {corner}, 0 to 20 uA PRBS7 at 125 Mb/s, core extracted")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / f"eye_{corner}.png")


if __name__ == "__main__":
    transimpedance()
    eye()
