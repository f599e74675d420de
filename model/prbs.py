#!/usr/bin/env python3
"""Long PRBS records through the model at every corner: eye, Q factor and bit error ratio."""

import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corners, receiver  # noqa: E402

BIT_PERIOD = 8e-9
EDGE = 0.5e-9
LIT_CURRENT = 20e-6
SAMPLES_PER_BIT = 32
# the phase sweep of model/eye.py: up to three bits after the bit starts
SPAN_BITS = 3
LEAD_BITS = 100
MINIMUM_BITS = 100_000
SEED = 7

# generator polynomial x^order + x^tap + 1
PATTERNS = {"PRBS7": (7, 6), "PRBS15": (15, 14)}

# Q factor of a 1e-12 bit error ratio
Q_REFERENCE = 7.034
BER_REFERENCE = 1e-12

COMMAND = "make model-prbs"
RECORD = ROOT / "doc" / "model_prbs.md"


def prbs(order, tap, seed=None):
    """One period of a maximal-length sequence, the bit leaving the register sent first.

    With the seed of all ones, PRBS7 is the pattern of benches/prbs7.py.
    """
    mask = (1 << order) - 1
    state = mask if seed is None else seed & mask
    if state == 0:
        raise ValueError("the seed must not be zero")
    bits = np.empty(mask, dtype=np.int8)
    for index in range(mask):
        bits[index] = (state >> (order - 1)) & 1
        feedback = ((state >> (order - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | feedback) & mask
    return bits


def light(bits, samples_per_bit, edge_samples, lit):
    """Light current at every sample, with a straight edge at the start of each changed bit."""
    bits = np.asarray(bits, dtype=float)
    previous = np.r_[0.0, bits[:-1]]
    fraction = np.minimum(np.arange(samples_per_bit) / max(edge_samples, 1e-9), 1.0)
    levels = previous[:, None] + (bits - previous)[:, None] * fraction[None, :]
    return lit * levels.ravel()


class FoldedEye(NamedTuple):
    opening: float      # volts, at the phase of the widest opening
    phase: float        # seconds after the bit starts
    q: float            # at the phase of the highest Q
    q_phase: float
    ones_mean: float    # at the Q phase
    zeros_mean: float
    ones_sigma: float
    zeros_sigma: float


def fold_eye(output, labels, first_bit, samples_per_bit, step, span_bits=SPAN_BITS):
    """Eye of a record sampled once per bit at every phase within `span_bits` bits.

    Bit k of `labels` is read at the samples from (first_bit + k) * samples_per_bit
    onward. This keeps one vector of bits in memory at a time, where model/eye.py
    holds every phase at once.
    """
    output = np.asarray(output, dtype=float)
    labels = np.asarray(labels).astype(bool)
    count = labels.size
    if labels.all() or not labels.any():
        raise ValueError("the bits are all of one value")
    phases = span_bits * samples_per_bit
    start = first_bit * samples_per_bit
    if start + (count - 1) * samples_per_bit + phases > output.size:
        raise ValueError("the record is too short for the bits and the phase sweep")

    best_opening, best_q = (-math.inf, 0), (-math.inf, 0, None)
    for phase in range(phases + 1):
        samples = output[start + phase:start + phase + count * samples_per_bit:samples_per_bit]
        ones, zeros = samples[labels], samples[~labels]
        opening = ones.min() - zeros.max()
        if opening > best_opening[0]:
            best_opening = (opening, phase)
        statistics = (ones.mean(), zeros.mean(), ones.std(), zeros.std())
        # a record without noise or ISI has no spread at all
        with np.errstate(divide="ignore"):
            q = (statistics[0] - statistics[1]) / (statistics[2] + statistics[3])
        if q > best_q[0]:
            best_q = (q, phase, statistics)
    q, q_phase, statistics = best_q
    return FoldedEye(best_opening[0], best_opening[1] * step, q, q_phase * step, *statistics)


class Record(NamedTuple):
    bits: int
    noise_rms: float
    clean: FoldedEye
    noisy: FoldedEye
    sample_output: np.ndarray
    sample_labels: np.ndarray


def run_pattern(parameters, pattern, seed):
    """Send whole periods of a pattern, at least MINIMUM_BITS, through one corner's model."""
    period = pattern.size
    periods = -(-MINIMUM_BITS // period)
    bits = np.r_[pattern[-LEAD_BITS:], np.tile(pattern, periods), pattern[:SPAN_BITS + 1]]
    step = BIT_PERIOD / SAMPLES_PER_BIT
    current = light(bits, SAMPLES_PER_BIT, round(EDGE / step), LIT_CURRENT)
    clean = receiver.respond(parameters, current, step)

    # output noise: the input-referred density through the model's response
    output_density = parameters.noise_density * np.abs(parameters.response(parameters.noise_frequency))
    rng = np.random.default_rng(seed)
    noise = receiver.colored_noise(parameters.noise_frequency, output_density, clean.size, step, rng)
    noisy = clean + noise

    labels = bits[LEAD_BITS:LEAD_BITS + periods * period]
    clean_eye = fold_eye(clean, labels, LEAD_BITS, SAMPLES_PER_BIT, step)
    noisy_eye = fold_eye(noisy, labels, LEAD_BITS, SAMPLES_PER_BIT, step)

    # a stretch of the record for the eye picture
    shown = slice(LEAD_BITS * SAMPLES_PER_BIT, (LEAD_BITS + 4000) * SAMPLES_PER_BIT)
    return Record(labels.size, float(noise.std()), clean_eye, noisy_eye,
                  noisy[shown], labels[:4000])


# Record

def format_ber(log10):
    if log10 < -300:
        return f"1e{math.floor(log10)}"
    return f"{10.0 ** log10:.1e}"


def eye_picture(path, title, record, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    step = BIT_PERIOD / SAMPLES_PER_BIT
    width = 2 * SAMPLES_PER_BIT
    traces = record.sample_output[:(record.sample_output.size // SAMPLES_PER_BIT - 2) * SAMPLES_PER_BIT]
    bits = traces.size // SAMPLES_PER_BIT
    windows = np.lib.stride_tricks.sliding_window_view(traces, width)[::SAMPLES_PER_BIT][:bits - 1]
    time = np.arange(width) * step * 1e9
    figure, axes = plt.subplots(figsize=(4.2, 3.0), dpi=110)
    axes.plot(time, windows[:1500].T * 1e3, color="tab:blue", alpha=0.04, linewidth=0.6)
    axes.set_xlabel("time after bit start (ns)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": f"Generated by {COMMAND} (model/prbs.py), "
                                                  f"corner {corner}"})
    plt.close(figure)


def write_record(results, failures, revision, pictures):
    lines = [
        f"<!-- Generated by {COMMAND} (python3 model/prbs.py). Do not edit. -->",
        "# PRBS records through the model",
        "",
        f"The model of each corner was fitted by the model testbench (`signoff sim {corners.CONFIG} "
        f"model --corner CORNER --out build/model/CORNER`, revision {revision}). "
        f"Light of 0 or {LIT_CURRENT * 1e6:g} uA with {EDGE * 1e9:g} ns edges is sent at "
        f"{1e-6 / BIT_PERIOD:g} Mb/s through the model's four poles, and output noise drawn "
        "from the input-referred density of the corner's .noise run through the same response "
        f"is added (seed {SEED}). Like the chip testbench, the eye is read at every phase "
        f"up to {SPAN_BITS} bits after the bit start in steps of "
        f"{BIT_PERIOD / SAMPLES_PER_BIT * 1e12:g} ps, but folded one phase at a time, because "
        "model/eye.py holds every phase of every bit at once (about 0.8 GB at its 50 ps step for "
        "100,000 bits).",
        "",
        "| Corner | Pattern | Bits | Eye, noise-free (mV) | Eye with noise (mV) | Phase (ns) | "
        "Noise (mV rms) | Q | BER estimate | Light for 1e-12 (uA) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, name), record in results.items():
        q = record.noisy.q
        lines.append(
            f"| {corner} | {name} | {record.bits} | {record.clean.opening * 1e3:.1f} | "
            f"{record.noisy.opening * 1e3:.1f} | {record.noisy.phase * 1e9:.2f} | "
            f"{record.noise_rms * 1e3:.2f} | {q:.1f} | {format_ber(float(receiver.log10_ber(q)))} | "
            f"{LIT_CURRENT * 1e6 * Q_REFERENCE / q:.2f} |")
    for corner, failure in failures.items():
        lines.append(f"| {corner} | all | failed | | | | | | | |")
    lines += [
        "",
        "Eye pictures of PRBS15 with noise: " + ", ".join(pictures) + ".",
        "",
        "The Q factor is (mean of ones - mean of zeros) / (sigma of ones + sigma of zeros) at the "
        "phase where it is highest, so the spread that intersymbol interference adds counts as "
        "noise. The BER estimate is that of a Gaussian eye with this Q, 0.5 erfc(Q / sqrt 2), "
        "far below anything a record can count. The last column scales the light until Q is "
        f"{Q_REFERENCE} ({BER_REFERENCE:g}), which holds because the model is linear and its noise "
        "does not depend on the signal.",
        "",
        "## What the records leave out",
        "",
        "The model is linear, so the soft limiting of the output stage above about 0.8 V at ss_cold "
        "is missing and the eye there is larger than the transistors give. Noise below 10 kHz and "
        "above the .noise range (10 GHz) or the record's Nyquist frequency "
        f"({0.5 * SAMPLES_PER_BIT / BIT_PERIOD / 1e9:g} GHz) is left out. The comparator, clock "
        "jitter and supply noise are not modelled.",
    ]
    if failures:
        lines += ["", "## Failed corners", ""]
        lines += [f"- {corner}: {failure}" for corner, failure in failures.items()]
    RECORD.write_text("\n".join(lines) + "\n")


def main():
    parameters, failures = corners.model_corners()
    results = {}
    for corner_index, corner in enumerate(corners.CORNERS):
        if corner not in parameters:
            continue
        for pattern_index, (name, (order, tap)) in enumerate(PATTERNS.items()):
            seed = [SEED, corner_index, pattern_index]
            results[(corner, name)] = run_pattern(parameters[corner], prbs(order, tap), seed)

    # eye pictures at tt and at the corner with the smallest eye
    pictures = []
    longest = [key for key in results if key[1] == "PRBS15"]
    if longest:
        smallest = min(longest, key=lambda key: results[key].noisy.opening)[0]
        for corner in dict.fromkeys(["tt", smallest]):
            if (corner, "PRBS15") in results:
                name = f"model_eye_{corner}.png"
                eye_picture(ROOT / "doc" / name, f"model, {corner}, PRBS15, with noise",
                            results[(corner, "PRBS15")], corner)
                pictures.append(f"{name} ({corner})")
    write_record(results, failures, corners.revision(), pictures or ["none"])

    for corner, failure in failures.items():
        print(f"model-prbs: {corner}: {failure}", file=sys.stderr)
    return 1 if failures or not results else 0


if __name__ == "__main__":
    sys.exit(main())
